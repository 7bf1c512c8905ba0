// netlist_small_rtl.v   hand-written header of a small sar8_logic, for the tests
module sar8_logic #(
    parameter K = 4
) (
    input  A,
    input  B,
    output Y,
    output [1:0] Q
);
endmodule
