`timescale 1ns/1ps

module trim_logic_tb;
  localparam int Seed          = 1;
  localparam int HalfPeriod    = 50;          // ns, SCK at 100 ns
  localparam int CheckDelay    = 1;           // ns after an edge
  localparam int StopTime      = 1_000_000;   // ns, SCK held still
  localparam int StopChecks    = 10;
  localparam int RandomFrames  = 500;
  localparam int ReportLimit   = 20;

  logic       RSTN, SCK, SDI, SLD;
  wire        SDO;
  wire  [5:0] TRIM;

  bandgap_trim_reg dut (.RSTN(RSTN), .SCK(SCK), .SDI(SDI), .SLD(SLD), .SDO(SDO), .TRIM(TRIM));

  // REFERENCE MODEL
  // Two-state, so that an unknown output of the register never matches it. The model keeps every bit shifted
  // since the last load edge and an unbounded count of them, rather than a six-bit register and a held counter.
  bit [5:0]  model_trim;
  bit [63:0] model_stream;                   // code in force at the last load edge, then each bit shifted since
  int        model_since_load;

  function automatic bit [5:0] model_shift();
    return model_stream[5:0];
  endfunction

  function automatic bit model_sdo();
    return model_stream[5];
  endfunction

  task automatic model_reset();
    model_trim       = '0;
    model_stream     = '0;
    model_since_load = 0;
  endtask

  task automatic model_rising_edge(input bit sdi, input bit sld);
    if (sld) begin
      if (model_since_load >= 6) model_trim = model_shift();
      model_stream     = {58'b0, model_trim};
      model_since_load = 0;
    end else begin
      model_stream     = {model_stream[62:0], sdi};
      model_since_load = model_since_load + 1;
    end
  endtask

  // CHECKS
  int failures           = 0;
  int reset_unknown_bits = 0;
  int reports            = 0;

  task automatic fail(input string what);
    failures = failures + 1;
    if (reports < ReportLimit) $display("mismatch at %0t: %s", $time, what);
    reports = reports + 1;
  endtask

  task automatic check_outputs(input string where);
    if (TRIM !== model_trim) fail($sformatf("%s, TRIM %b, model %b", where, TRIM, model_trim));
    if (SDO !== model_sdo()) fail($sformatf("%s, SDO %b, model %b", where, SDO, model_sdo()));
  endtask

  function automatic int unknown_bits(input logic [6:0] value);
    int count;
    count = 0;
    for (int i = 0; i < 7; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  // RANDOM DATA
  int seed = Seed;

  function automatic logic [15:0] random_data();
    return 16'($random(seed));
  endfunction

  function automatic int random_below(input int limit);
    return {$random(seed)} % limit;
  endfunction

  // SERIAL PORT
  // Each call is one SCK period, from a falling edge to the next. SDI and SLD change at the falling edge, and SDO
  // is sampled just before the rising edge, as the tester does.
  logic sampled_sdo;

  task automatic clock(input logic sdi, input logic sld);
    SDI = sdi;
    SLD = sld;
    #CheckDelay;
    check_outputs("after a falling SCK edge");
    #(HalfPeriod - 2 * CheckDelay);
    sampled_sdo = SDO;
    #CheckDelay;
    SCK = 1'b1;
    if (RSTN === 1'b1) model_rising_edge(sdi, sld);
    #CheckDelay;
    check_outputs("after a rising SCK edge");
    #(HalfPeriod - CheckDelay);
    SCK = 1'b0;
  endtask

  // A frame shifts the lowest `length` bits of `data`, most significant first, then gives a load edge with a
  // random SDI, which the register must ignore. The code read back on SDO before the first six data edges must be
  // the code in force when the frame began.
  task automatic frame(input int length, input logic [15:0] data);
    bit [5:0]   in_force;
    logic [5:0] read_back;
    in_force  = model_trim;
    read_back = 'x;
    for (int i = 0; i < length; i++) begin
      clock(data[length - 1 - i], 1'b0);
      if (i < 6) read_back[5 - i] = sampled_sdo;
    end
    for (int i = 0; i < length && i < 6; i++)
      if (read_back[5 - i] !== in_force[5 - i])
        fail($sformatf("read-back bit %0d of code %b in a %0d-bit frame", 5 - i, in_force, length));
    clock(1'(random_data()), 1'b1);
  endtask

  task automatic assert_reset();
    check_outputs("before RSTN fell");
    RSTN = 1'b0;
    model_reset();
    #CheckDelay;
    check_outputs("after RSTN fell");
  endtask

  task automatic release_reset();
    RSTN = 1'b1;
    #CheckDelay;
    check_outputs("after RSTN rose");
  endtask

  // STIMULUS
  int          order [64];
  int          codes_read_back = 0;
  int          swap, held, length;
  bit [5:0]    code, kept;
  logic [15:0] data;

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // RESET FROM UNKNOWN INPUTS
    // Every input is X from power-up, and RSTN alone falls. This runs first, so that nothing before it has
    // set the register to a known state.
    RSTN = 1'bx;
    SCK  = 1'bx;
    SDI  = 1'bx;
    SLD  = 1'bx;
    #200;
    RSTN = 1'b0;
    #HalfPeriod;
    reset_unknown_bits = unknown_bits({SDO, TRIM});
    model_reset();

    // CLOCKED IN RESET
    SCK = 1'b0;
    #HalfPeriod;
    repeat (3) clock(1'b1, 1'b0);
    clock(1'b1, 1'b1);
    #(HalfPeriod / 2);
    release_reset();
    #(HalfPeriod / 2);

    // EVERY CODE, SHUFFLED
    // Frame k writes code order[k] and reads back order[k - 1]. One frame more writes code 0 and reads back the
    // last.
    foreach (order[i]) order[i] = i;
    for (int i = 63; i > 0; i--) begin
      swap        = random_below(i + 1);
      held        = order[i];
      order[i]    = order[swap];
      order[swap] = held;
    end
    for (int k = 0; k <= 64; k++) begin
      code = (k < 64) ? 6'(order[k]) : 6'd0;
      if (k > 0 && model_trim !== 6'(order[k - 1])) fail($sformatf("code in force %b before frame %0d", model_trim, k));
      frame(6, 16'(code));
      if (TRIM !== code) fail($sformatf("TRIM %b after writing %b", TRIM, code));
      if (k > 0) codes_read_back++;
    end

    // CUT FRAMES
    // A frame of fewer than six bits keeps the code in force. Two cut frames together carry six or more bits,
    // which must not add up across the load edge between them.
    frame(6, 16'b010110);
    for (int bits = 0; bits <= 5; bits++) begin
      kept = model_trim;
      frame(bits, random_data());
      if (TRIM !== kept) fail($sformatf("TRIM %b after a %0d-bit frame, was %b", TRIM, bits, kept));
    end
    for (int bits = 1; bits <= 5; bits++) begin
      kept = model_trim;
      frame(bits, random_data());
      frame(6 - bits, random_data());
      frame(5, random_data());
      if (TRIM !== kept) fail($sformatf("TRIM %b after cut frames of %0d and %0d bits", TRIM, bits, 6 - bits));
    end
    frame(6, 16'b100001);

    // LONG FRAMES
    // After seven or more bits, the last six are the code.
    for (int bits = 7; bits <= 16; bits++) begin
      data = random_data();
      frame(bits, data);
      if (TRIM !== data[5:0]) fail($sformatf("TRIM %b after a %0d-bit frame ending %b", TRIM, bits, data[5:0]));
    end

    // RESET IN A WRITE
    // RSTN first falls with SCK low after three bits, and SCK runs on in reset with a load edge. Three bits and a
    // load edge after the reset must not complete the frame cut by it.
    frame(6, 16'b111011);
    repeat (3) clock(1'b1, 1'b0);
    #(HalfPeriod / 2);
    assert_reset();
    #(HalfPeriod / 2);
    repeat (2) clock(1'b1, 1'b0);
    clock(1'b1, 1'b1);
    #(HalfPeriod / 2);
    release_reset();
    #(HalfPeriod / 2);
    frame(3, 16'b101);
    if (TRIM !== 6'd0) fail($sformatf("TRIM %b after a reset and a 3-bit frame", TRIM));
    frame(6, 16'b110100);
    frame(6, 16'b001011);

    // Then it falls with SCK high, after all six bits and before the load edge, which must then find no frame.
    repeat (5) clock(1'b1, 1'b0);
    SDI = 1'b1;
    #HalfPeriod;
    SCK = 1'b1;
    model_rising_edge(1'b1, 1'b0);
    #CheckDelay;
    check_outputs("after the sixth bit");
    #(HalfPeriod / 2 - CheckDelay);
    assert_reset();
    #(HalfPeriod / 2 - CheckDelay);
    SCK = 1'b0;
    #(HalfPeriod / 2);
    release_reset();
    #(HalfPeriod / 2);
    frame(0, 16'd0);
    if (TRIM !== 6'd0) fail($sformatf("TRIM %b after a reset before the load edge", TRIM));
    frame(6, 16'b011111);
    frame(6, 16'b100000);

    // SCK STOPPED
    // The clock stops low between two bits, and then high just after the last bit's rising edge.
    frame(6, 16'b110000);
    repeat (3) clock(1'b0, 1'b0);
    repeat (StopChecks) begin
      #(StopTime / StopChecks);
      check_outputs("with SCK stopped low");
    end
    repeat (2) clock(1'b1, 1'b0);
    SDI = 1'b1;
    #HalfPeriod;
    SCK = 1'b1;
    model_rising_edge(1'b1, 1'b0);
    repeat (StopChecks) begin
      #(StopTime / StopChecks);
      check_outputs("with SCK stopped high");
    end
    SCK = 1'b0;
    clock(1'b0, 1'b1);
    if (TRIM !== 6'b000111) fail($sformatf("TRIM %b after a write with SCK stopped, not 000111", TRIM));
    frame(6, 16'b010101);

    // RANDOM FRAMES
    // Lengths 0 to 12, and a reset before about one frame in sixteen, after up to six bits.
    for (int n = 0; n < RandomFrames; n++) begin
      length = random_below(13);
      if (random_below(16) == 0) begin
        repeat (random_below(7)) clock(1'(random_data()), 1'b0);
        #(HalfPeriod / 2);
        assert_reset();
        #(HalfPeriod / 2);
        release_reset();
      end
      frame(length, random_data());
    end

    // COVERAGE
    if (codes_read_back != 64) fail($sformatf("%0d codes read back, not 64", codes_read_back));

    $display("reset_unknown_bits = %0d", reset_unknown_bits);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
