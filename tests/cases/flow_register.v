module phase_register (neg_i,
    neg_q,
    rst_n,
    strobe,
    phase,
    seg_i,
    seg_q);
 output neg_i;
 output neg_q;
 input rst_n;
 input strobe;
 input [3:0] phase;
 output [3:0] seg_i;
 output [3:0] seg_q;

 sg13g2_dfrbpq_1 \neg_q$_DFF_PN0_  (.RESET_B(net6),
    .D(net5),
    .Q(net8),
    .CLK(clknet_1_0__leaf_strobe));
 sg13g2_tiehi _25__1 (.L_HI(seg_i[0]));
 sg13g2_tiehi _26__2 (.L_HI(seg_q[0]));
endmodule
