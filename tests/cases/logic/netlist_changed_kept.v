// netlist_changed_kept.v   the small netlist with its kept cell resized
module sar8_logic (A,
    B,
    Y,
    VSS,
    VDD,
    Q);
 input A;
 input B;
 output Y;
 inout VSS;
 inout VDD;
 output [1:0] Q;

 wire n1;
 wire \held.X ;

 sky130_fd_sc_hd__nand2_1 _1_ (.A(Q[1]),
    .B(\held.X ),
    .Y(Y),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__conb_1 _2_ (.HI(\held.X ),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__inv_1 _3_ (.A(B),
    .Y(Q[0]),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__fill_1 FILLER_0_0 (.VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__inv_2 \gate.kept  (.A(A),
    .Y(n1),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 (.VGND(VSS),
    .VPWR(VDD));
 assign Q[1] = n1;
endmodule
