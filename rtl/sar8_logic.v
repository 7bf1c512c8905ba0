// ---------------------------------------------------------------------------
// sar8_logic.v   asynchronous SAR logic with asymmetric binary search
// ---------------------------------------------------------------------------
//
// One conversion starts at the falling edge of CLK. A reset pulse of
// RESET_LENGTH delay cells clears the state, the bottom-sampled units
// then return to VCM, and the sign compare fires once the first delay has
// passed. Each decision moves the next group, and the next compare fires
// after the loop delay has passed twice, once before the comparator resets
// and once after. A compare that has not resolved TIMEOUT_LENGTH cells
// after its clock edge is taken as it stands.
//
// The first and loop delays are the top's current-starved delay cells,
// outside this block: FIRST_START and LOOP_START leave it and return
// delayed as FIRST_END and LOOP_END. A chain of kit cells would take one
// cell transition a third of a nanosecond, and those transitions set most
// of the time steps of a transistor-level conversion.
//
// Every group's direction is the OUTP of the decision that moves it, so
// the plate of side p goes to VSS when OUTP was high. D is offset binary
// and, like DONE, holds from the end of the conversion until the reset
// pulse at the next falling edge of CLK.
//
// The search state is clocked one delay cell after VALID, since its next
// state is decoded from OUTP, which the comparator raises together with
// VALID.
//
// The asynchronous control, the plate drivers and the delay chains are kit
// cells instantiated through the wrappers of the kit's cell file, so that
// synthesis keeps their structure. The state and the code mapping are
// synthesised.

module sar8_logic #(
    parameter RESET_LENGTH   = 3,
    parameter TIMEOUT_LENGTH = 2,
    parameter K              = 4
) (
    input  CLK,
    input  OUTP,
    input  OUTN,
    input  VALID,
    output CMPCLK,
    output SAMPLE,
    output FIRST_START,
    input  FIRST_END,
    output LOOP_START,
    input  LOOP_END,
    output A_UP,  output A_UPB,  output A_DN,  output A_DNB,  output A_VCM,  output A_VCMB,
    output B_UP,  output B_UPB,  output B_DN,  output B_DNB,  output B_VCM,  output B_VCMB,
    output C_UP,  output C_UPB,  output C_DN,  output C_DNB,  output C_VCM,  output C_VCMB,
    output C4_UP, output C4_UPB, output C4_DN, output C4_DNB, output C4_VCM, output C4_VCMB,
    output C3_UP, output C3_UPB, output C3_DN, output C3_DNB, output C3_VCM, output C3_VCMB,
    output C2_UP, output C2_UPB, output C2_DN, output C2_DNB, output C2_VCM, output C2_VCMB,
    output C1_UP, output C1_UPB, output C1_DN, output C1_DNB, output C1_VCM, output C1_VCMB,
    output C0_UP, output C0_UPB, output C0_DN, output C0_DNB, output C0_VCM, output C0_VCMB,
    output T_VCM, output T_VCMB,
    output [7:0] D,
    output DONE
);

    // Bottom-sampled groups besides T, as the sizer's k sets them
    localparam C1_SAMPLED = (K == 3 || K == 4) ? 1 : 0;
    localparam C0_SAMPLED = (K == 2 || K == 4) ? 1 : 0;

    // -----------------------------------------------------------------------
    // Asynchronous control
    // -----------------------------------------------------------------------

    wire reset_tap, first_tap, loop_tap, timeout_tap;
    wire clk_b, resetn, run, run_b, start_b;
    wire valid_any, state_clock, timeout, done, done_b, finished;

    sar8_delay #(.LENGTH(RESET_LENGTH))   reset_chain   (.A(CLK),       .X(reset_tap));
    sar8_delay #(.LENGTH(TIMEOUT_LENGTH)) timeout_chain (.A(CMPCLK),    .X(timeout_tap));
    sar8_delay #(.LENGTH(1))              state_delay   (.A(valid_any), .X(state_clock));

    // First and loop delays, outside
    assign FIRST_START = reset_tap;
    assign first_tap   = FIRST_END;
    assign LOOP_START  = valid_any;
    assign loop_tap    = LOOP_END;

    // Reset pulse from the falling edge of CLK until the reset chain follows
    sar8_inv   clk_inverter    (.A(CLK),                  .Y(clk_b));
    sar8_nand2 reset_gate      (.A(clk_b), .B(reset_tap), .Y(resetn));
    sar8_inv   sample_driver   (.A(clk_b),                .Y(SAMPLE));

    // Plates may leave VCM once the reset pulse has ended
    sar8_nor2  run_gate        (.A(CLK), .B(reset_tap),   .Y(run));
    sar8_inv   run_inverter    (.A(run),                  .Y(run_b));
    sar8_or2   start_gate      (.A(CLK), .B(first_tap),   .X(start_b));

    // A decision, or a compare that timed out
    sar8_and2  timeout_gate    (.A(CMPCLK), .B(timeout_tap), .X(timeout));
    sar8_or2   valid_gate      (.A(VALID),  .B(timeout),     .X(valid_any));

    // The loop stops once the comparator has reset after the last decision
    sar8_inv   done_inverter   (.A(done),                      .Y(done_b));
    sar8_nor2  finished_gate   (.A(done_b), .B(valid_any),     .Y(finished));
    sar8_nor3  compare_gate    (.A(start_b), .B(loop_tap), .C(finished), .Y(CMPCLK));
    sar8_nor3  done_gate       (.A(done_b), .B(valid_any), .C(loop_tap), .Y(DONE));

    // -----------------------------------------------------------------------
    // Search state
    // -----------------------------------------------------------------------

    // Groups moved so far: A, B and C towards the sign, then the Vcm-based
    // groups C4 to C0 in turn, and done after the decision that follows C0
    reg moved_a, moved_b, moved_c, moved_c4, moved_c3, moved_c2, moved_c1, moved_c0;
    reg last;
    assign done = last;

    // Decisions, each held from the edge that moves its group
    reg sign, dir_c4, dir_c3, dir_c2, dir_c1, dir_c0, final_bit;

    // Above the threshold of the compare just made
    wire above = ~(OUTP ^ sign);

    always @(posedge state_clock or negedge resetn) begin
        if (!resetn) begin
            moved_a  <= 1'b0;
            moved_b  <= 1'b0;
            moved_c  <= 1'b0;
            moved_c4 <= 1'b0;
            moved_c3 <= 1'b0;
            moved_c2 <= 1'b0;
            moved_c1 <= 1'b0;
            moved_c0 <= 1'b0;
            last     <= 1'b0;
        end else begin
            moved_a  <= 1'b1;
            moved_b  <= moved_b | (moved_a & above & ~moved_c4);
            moved_c  <= moved_c | (moved_b & above & ~moved_c4);
            moved_c4 <= moved_c4 | moved_c | (moved_a & ~above);
            moved_c3 <= moved_c4;
            moved_c2 <= moved_c3;
            moved_c1 <= moved_c2;
            moved_c0 <= moved_c1;
            last     <= moved_c0;
        end
    end

    // Each latch follows OUTP until the edge that sets its flag
    always @* if (!moved_a)  sign      = OUTP;
    always @* if (!moved_c4) dir_c4    = OUTP;
    always @* if (!moved_c3) dir_c3    = OUTP;
    always @* if (!moved_c2) dir_c2    = OUTP;
    always @* if (!moved_c1) dir_c1    = OUTP;
    always @* if (!moved_c0) dir_c0    = OUTP;
    always @* if (!last)     final_bit = OUTP;

    // -----------------------------------------------------------------------
    // Code
    // -----------------------------------------------------------------------

    // The magnitude bits of the Vcm-based groups equal their directions
    // once the sign is applied, and bits 6 and 5 come from the region
    assign D[7] = sign;
    assign D[6] = ~(moved_c ^ sign);
    assign D[5] = moved_c ? dir_c4 : ~(moved_b ^ sign);
    assign D[4] = dir_c3;
    assign D[3] = dir_c2;
    assign D[2] = dir_c1;
    assign D[1] = dir_c0;
    assign D[0] = final_bit;

    // -----------------------------------------------------------------------
    // Plate drivers
    // -----------------------------------------------------------------------

    sar8_plate #(.SAMPLED(0)) plate_a (.MOVED(moved_a), .RUN(run), .RUN_B(run_b), .DIR(sign),
        .UP(A_UP), .UP_B(A_UPB), .DN(A_DN), .DN_B(A_DNB), .VCM(A_VCM), .VCM_B(A_VCMB));
    sar8_plate #(.SAMPLED(0)) plate_b (.MOVED(moved_b), .RUN(run), .RUN_B(run_b), .DIR(sign),
        .UP(B_UP), .UP_B(B_UPB), .DN(B_DN), .DN_B(B_DNB), .VCM(B_VCM), .VCM_B(B_VCMB));
    sar8_plate #(.SAMPLED(0)) plate_c (.MOVED(moved_c), .RUN(run), .RUN_B(run_b), .DIR(sign),
        .UP(C_UP), .UP_B(C_UPB), .DN(C_DN), .DN_B(C_DNB), .VCM(C_VCM), .VCM_B(C_VCMB));
    sar8_plate #(.SAMPLED(0)) plate_c4 (.MOVED(moved_c4), .RUN(run), .RUN_B(run_b), .DIR(dir_c4),
        .UP(C4_UP), .UP_B(C4_UPB), .DN(C4_DN), .DN_B(C4_DNB), .VCM(C4_VCM), .VCM_B(C4_VCMB));
    sar8_plate #(.SAMPLED(0)) plate_c3 (.MOVED(moved_c3), .RUN(run), .RUN_B(run_b), .DIR(dir_c3),
        .UP(C3_UP), .UP_B(C3_UPB), .DN(C3_DN), .DN_B(C3_DNB), .VCM(C3_VCM), .VCM_B(C3_VCMB));
    sar8_plate #(.SAMPLED(0)) plate_c2 (.MOVED(moved_c2), .RUN(run), .RUN_B(run_b), .DIR(dir_c2),
        .UP(C2_UP), .UP_B(C2_UPB), .DN(C2_DN), .DN_B(C2_DNB), .VCM(C2_VCM), .VCM_B(C2_VCMB));
    sar8_plate #(.SAMPLED(C1_SAMPLED)) plate_c1 (.MOVED(moved_c1), .RUN(run), .RUN_B(run_b), .DIR(dir_c1),
        .UP(C1_UP), .UP_B(C1_UPB), .DN(C1_DN), .DN_B(C1_DNB), .VCM(C1_VCM), .VCM_B(C1_VCMB));
    sar8_plate #(.SAMPLED(C0_SAMPLED)) plate_c0 (.MOVED(moved_c0), .RUN(run), .RUN_B(run_b), .DIR(dir_c0),
        .UP(C0_UP), .UP_B(C0_UPB), .DN(C0_DN), .DN_B(C0_DNB), .VCM(C0_VCM), .VCM_B(C0_VCMB));

    // T only rests at VCM, after the input has been sampled on its plate
    assign T_VCM  = run;
    assign T_VCMB = run_b;

endmodule

// ---------------------------------------------------------------------------
// Plate driver of one group, both sides
// ---------------------------------------------------------------------------
//
// UP takes plate p to VREF and plate n to VSS, DN the reverse, and VCM
// holds both at VCM. The three outputs form a NOR loop, so a rail switch
// turns on only after VCM has turned off, and VCM only after both rails.
// A sampled group also leaves VCM while the input is tracked.

module sar8_plate #(
    parameter SAMPLED = 0
) (
    input  MOVED,
    input  RUN,
    input  RUN_B,
    input  DIR,
    output UP,
    output UP_B,
    output DN,
    output DN_B,
    output VCM,
    output VCM_B
);

    wire move_b, move, dir_b;

    sar8_nand2 move_gate     (.A(MOVED), .B(RUN), .Y(move_b));
    sar8_inv   move_inverter (.A(move_b), .Y(move));
    sar8_inv   dir_inverter  (.A(DIR),    .Y(dir_b));

    sar8_nor3  up_gate (.A(move_b), .B(DIR),   .C(VCM), .Y(UP));
    sar8_nor3  dn_gate (.A(move_b), .B(dir_b), .C(VCM), .Y(DN));

    generate
        if (SAMPLED) begin : sampled
            sar8_nor4 vcm_gate (.A(move), .B(UP), .C(DN), .D(RUN_B), .Y(VCM));
        end else begin : rested
            sar8_nor3 vcm_gate (.A(move), .B(UP), .C(DN), .Y(VCM));
        end
    endgenerate

    sar8_inv up_inverter  (.A(UP),  .Y(UP_B));
    sar8_inv dn_inverter  (.A(DN),  .Y(DN_B));
    sar8_inv vcm_inverter (.A(VCM), .Y(VCM_B));

endmodule

// ---------------------------------------------------------------------------
// Delay chain of kit delay cells
// ---------------------------------------------------------------------------

module sar8_delay #(
    parameter LENGTH = 1
) (
    input  A,
    output X
);

    generate
        if (LENGTH == 0) begin : none
            assign X = A;
        end else begin : chain
            wire [LENGTH:0] tap;
            assign tap[0] = A;
            genvar index;
            for (index = 0; index < LENGTH; index = index + 1) begin : stage
                sar8_delay_cell delay (.A(tap[index]), .X(tap[index + 1]));
            end
            assign X = tap[LENGTH];
        end
    endgenerate

endmodule
