module halec_seq (clk_ref,
    en,
    ready);
 input clk_ref;
 input en;
 output ready;

 wire net1;
 wire net2;
 wire \sync[0] ;

 sky130_fd_sc_hd__nor2b_1 _1_ (.A(clk_ref),
    .B_N(en),
    .Y(net1));
 sky130_fd_sc_hd__clkbuf_1 clkbuf_0 (.A(net1),
    .X(net3));
 sky130_fd_sc_hd__dfrtn_1 _2_ (.CLK_N(net3),
    .D(net2),
    .RESET_B(en),
    .Q(\sync[0] ));
 sky130_fd_sc_hd__buf_2 _3_ (.A(\sync[0] ),
    .X(ready));
 sky130_fd_sc_hd__conb_1 _4_ (.HI(net2));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__fill_8 FILLER_0_1 ();
endmodule
