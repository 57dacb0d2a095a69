// Serial trim register of the bandgap reference, which drives the macro's TRIM pins.
module bandgap_trim_reg (
    input  logic       RSTN,  // power-on reset, active low
    input  logic       SCK,   // idle low
    input  logic       SDI,
    input  logic       SLD,
    output logic       SDO,
    output logic [5:0] TRIM   // signed code, two's complement
);
  localparam int unsigned Bits = 6;

  logic [Bits-1:0] shift;
  logic [2:0]      count;     // bits shifted since the last load edge, held at Bits
  logic            complete;
  logic [Bits-1:0] loaded;

  // A load edge after fewer than six bits keeps the code in force, so a cut frame never reaches the tree. After
  // more, the last six count. Every load edge leaves the code in force in the shift register for SDO to read back.
  assign complete = (count == 3'(Bits));
  assign loaded   = complete ? shift : TRIM;
  assign SDO      = shift[Bits-1];

  always_ff @(posedge SCK or negedge RSTN) begin
    if (!RSTN) begin
      shift <= '0;
      count <= '0;
      TRIM  <= '0;
    end else if (SLD) begin
      TRIM  <= loaded;
      shift <= loaded;
      count <= '0;
    end else begin
      shift <= {shift[Bits-2:0], SDI};
      if (!complete) count <= count + 3'd1;
    end
  end
endmodule
