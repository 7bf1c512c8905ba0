// ---------------------------------------------------------------------------
// sar8_cells_sg13g2.v   SG13G2 cells that synthesis must keep
// ---------------------------------------------------------------------------
//
// Each wrapper holds one cell of sg13g2_stdcell by name. The flow flattens the
// wrappers and keeps the cells as placed, so the delay chains, the
// asynchronous control and the plate drivers keep their structure.

module sar8_delay_cell (input A, output X);
    (* keep *) sg13g2_dlygate4sd3_1 kept (.A(A), .X(X));
endmodule

module sar8_inv (input A, output Y);
    (* keep *) sg13g2_inv_1 kept (.A(A), .Y(Y));
endmodule

module sar8_nand2 (input A, input B, output Y);
    (* keep *) sg13g2_nand2_1 kept (.A(A), .B(B), .Y(Y));
endmodule

module sar8_nor2 (input A, input B, output Y);
    (* keep *) sg13g2_nor2_1 kept (.A(A), .B(B), .Y(Y));
endmodule

module sar8_nor3 (input A, input B, input C, output Y);
    (* keep *) sg13g2_nor3_1 kept (.A(A), .B(B), .C(C), .Y(Y));
endmodule

module sar8_nor4 (input A, input B, input C, input D, output Y);
    (* keep *) sg13g2_nor4_1 kept (.A(A), .B(B), .C(C), .D(D), .Y(Y));
endmodule

module sar8_and2 (input A, input B, output X);
    (* keep *) sg13g2_and2_1 kept (.A(A), .B(B), .X(X));
endmodule

module sar8_or2 (input A, input B, output X);
    (* keep *) sg13g2_or2_1 kept (.A(A), .B(B), .X(X));
endmodule
