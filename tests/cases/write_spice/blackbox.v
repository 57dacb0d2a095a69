module sky130_fd_sc_hd__dfrtp_1 (
    Q,
    CLK,
    D,
    RESET_B
);

    output Q;
    input  CLK;
    input  D;
    input  RESET_B;

endmodule

module sky130_fd_sc_hd__clkbuf_1 (
    X,
    A
);

    output X;
    input  A;

endmodule

module sky130_fd_sc_hd__conb_1 (
    HI,
    LO
);

    output HI;
    output LO;

endmodule
