// ---------------------------------------------------------------------------
// sar8_cells_sky130.v   SKY130 cells that synthesis must keep
// ---------------------------------------------------------------------------
//
// Each wrapper holds one cell of sky130_fd_sc_hd by name. The flow flattens the
// wrappers and keeps the cells as placed, so the delay chains, the
// asynchronous control and the plate drivers keep their structure.

// dlygate4sd3_1 is not used because the kit's ss models give its PMOS of
// W 0.42 um and L 0.5 um a threshold near zero, so it runs faster at ss
// than at tt.
module sar8_delay_cell (input A, output X);
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 kept (.A(A), .X(X));
endmodule

module sar8_inv (input A, output Y);
    (* keep *) sky130_fd_sc_hd__inv_1 kept (.A(A), .Y(Y));
endmodule

module sar8_nand2 (input A, input B, output Y);
    (* keep *) sky130_fd_sc_hd__nand2_1 kept (.A(A), .B(B), .Y(Y));
endmodule

module sar8_nor2 (input A, input B, output Y);
    (* keep *) sky130_fd_sc_hd__nor2_1 kept (.A(A), .B(B), .Y(Y));
endmodule

module sar8_nor3 (input A, input B, input C, output Y);
    (* keep *) sky130_fd_sc_hd__nor3_1 kept (.A(A), .B(B), .C(C), .Y(Y));
endmodule

module sar8_nor4 (input A, input B, input C, input D, output Y);
    (* keep *) sky130_fd_sc_hd__nor4_1 kept (.A(A), .B(B), .C(C), .D(D), .Y(Y));
endmodule

module sar8_and2 (input A, input B, output X);
    (* keep *) sky130_fd_sc_hd__and2_1 kept (.A(A), .B(B), .X(X));
endmodule

module sar8_or2 (input A, input B, output X);
    (* keep *) sky130_fd_sc_hd__or2_1 kept (.A(A), .B(B), .X(X));
endmodule
