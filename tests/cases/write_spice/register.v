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
 sky130_fd_sc_hd__clkbuf_1 output3 (.A(\shift[0] ),
    .X(SDO));
 /* the lower bits tied low */
 sky130_fd_sc_hd__clkbuf_1 output4 (.A(tie_low), .X(TRIM[3]));
 sky130_fd_sc_hd__clkbuf_1 output5 (.A(tie_low), .X(TRIM[2]));
 sky130_fd_sc_hd__clkbuf_1 output6 (.A(tie_low), .X(TRIM[1]));
 sky130_fd_sc_hd__clkbuf_1 output7 (.A(tie_low), .X(TRIM[0]));
endmodule
