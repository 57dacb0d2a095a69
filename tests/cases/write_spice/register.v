module bandgap_trim_reg (RSTN,
    SCK,
    SDI,
    SDO,
    SLD,
    TRIM);
 input RSTN;
 input SCK;
 input SDI;
 output SDO;
 input SLD;
 output [5:0] TRIM;

 wire \shift[0] ;
 wire tie_low;

 sky130_fd_sc_hd__dfrtp_1 \shift[0]$_DFF_PN0_  (.D(SDI),
    .Q(\shift[0] ),
    .RESET_B(RSTN),
    .CLK(SCK));
 sky130_fd_sc_hd__clkbuf_1 output1 (.A(\shift[0] ),
    .X(TRIM[5]));
 sky130_fd_sc_hd__clkbuf_1 clkload0 (.A(SLD));
 sky130_fd_sc_hd__conb_1 tie (.LO(tie_low));
 sky130_fd_sc_hd__clkbuf_1 output2 (.A(tie_low),
    .X(TRIM[4]));
 /* assigns, as a flow may leave them */
 assign SDO = TRIM[5];
 assign TRIM[3] = 1'b0;
endmodule
