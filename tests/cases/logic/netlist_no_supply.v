// netlist_no_supply.v   the small netlist without supply pins, as the flow's 6_final.v
module sar8_logic (A,
    B,
    Y,
    Q);
 input A;
 input B;
 output Y;
 output [1:0] Q;

 wire n1;
 wire \held.X ;

 sky130_fd_sc_hd__nand2_1 _1_ (.A(Q[1]),
    .B(\held.X ),
    .Y(Y));
 sky130_fd_sc_hd__conb_1 _2_ (.HI(\held.X ));
 sky130_fd_sc_hd__inv_1 _3_ (.A(B),
    .Y(Q[0]));
 sky130_fd_sc_hd__inv_1 \gate.kept  (.A(A),
    .Y(n1));
 assign Q[1] = n1;
endmodule
