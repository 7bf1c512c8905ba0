// netlist_small_synth.v   hand-written synthesised netlist, as Yosys writes it
module sar8_logic(A, B, Y, Q);
  wire _0_;
  (* src = "netlist_small_rtl.v:5.12-5.13" *)
  input A;
  wire A;
  input B;
  wire B;
  output Y;
  wire Y;
  output [1:0] Q;
  wire [1:0] Q;
  wire n1;
  (* keep = 32'b00000000000000000000000000000001 *)
  sky130_fd_sc_hd__inv_1 \gate.kept  (
    .A(A),
    .Y(n1)
  );
  sky130_fd_sc_hd__conb_1 _2_ (
    .HI(_0_)
  );
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(n1),
    .B(_0_),
    .Y(Y)
  );
  sky130_fd_sc_hd__inv_1 _3_ (
    .A(B),
    .Y(Q[0])
  );
  assign { Q[1] } = { n1 };
endmodule
