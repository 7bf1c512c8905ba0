// ---------------------------------------------------------------------------
// sar8_logic_tb.v   gate-level code test of the SAR logic
// ---------------------------------------------------------------------------
//
// Converts the centre of every code through a netlist of sar8_logic, with
// the kit's cell models and an SDF, a behavioural comparator and an ideal
// array. It prints one line a conversion and a summary, which
// shoal/logic_test.tcl checks against the energy model. The testbench
// measures and counts, and holds no limit of its own.
//
// Compile with -gspecify and -DSDF_FILE=\"path\" (see shoal/logic_test.tcl).

`timescale 1ns/1ps

module sar8_logic_tb;

    // -----------------------------------------------------------------------
    // Stimulus
    // -----------------------------------------------------------------------

    localparam real PERIOD    = 1000.0;
    localparam real HIGH      = 500.0;
    localparam real DECISION  = 0.3;
    localparam real RELEASE   = 0.2;
    localparam real HOLD_READ = 1.0;
    localparam real REPORT    = 20.0;

    // First and loop delays of the top's delay cells, about as at typical
    localparam real FIRST_DELAY = 8.0;
    localparam real LOOP_DELAY  = 4.0;

    // Codes are taken in the order (index * STRIDE) mod 256, so that
    // neighbouring conversions differ in sign and region.
    parameter CONVERSIONS = 256;
    parameter real VALID_LAG = 0.0;
    parameter STRIDE      = 101;

    reg        CLK;
    reg        OUTP, OUTN, VALID;
    wire       CMPCLK, SAMPLE, DONE;
    wire [7:0] D;
    wire       FIRST_START, FIRST_END, LOOP_START, LOOP_END;

    wire A_UP,  A_UPB,  A_DN,  A_DNB,  A_VCM,  A_VCMB;
    wire B_UP,  B_UPB,  B_DN,  B_DNB,  B_VCM,  B_VCMB;
    wire C_UP,  C_UPB,  C_DN,  C_DNB,  C_VCM,  C_VCMB;
    wire C4_UP, C4_UPB, C4_DN, C4_DNB, C4_VCM, C4_VCMB;
    wire C3_UP, C3_UPB, C3_DN, C3_DNB, C3_VCM, C3_VCMB;
    wire C2_UP, C2_UPB, C2_DN, C2_DNB, C2_VCM, C2_VCMB;
    wire C1_UP, C1_UPB, C1_DN, C1_DNB, C1_VCM, C1_VCMB;
    wire C0_UP, C0_UPB, C0_DN, C0_DNB, C0_VCM, C0_VCMB;
    wire T_VCM, T_VCMB;

    sar8_logic dut (
        .CLK(CLK), .OUTP(OUTP), .OUTN(OUTN), .VALID(VALID), .CMPCLK(CMPCLK), .SAMPLE(SAMPLE),
        .FIRST_START(FIRST_START), .FIRST_END(FIRST_END), .LOOP_START(LOOP_START), .LOOP_END(LOOP_END),
        .A_UP(A_UP),   .A_UPB(A_UPB),   .A_DN(A_DN),   .A_DNB(A_DNB),   .A_VCM(A_VCM),   .A_VCMB(A_VCMB),
        .B_UP(B_UP),   .B_UPB(B_UPB),   .B_DN(B_DN),   .B_DNB(B_DNB),   .B_VCM(B_VCM),   .B_VCMB(B_VCMB),
        .C_UP(C_UP),   .C_UPB(C_UPB),   .C_DN(C_DN),   .C_DNB(C_DNB),   .C_VCM(C_VCM),   .C_VCMB(C_VCMB),
        .C4_UP(C4_UP), .C4_UPB(C4_UPB), .C4_DN(C4_DN), .C4_DNB(C4_DNB), .C4_VCM(C4_VCM), .C4_VCMB(C4_VCMB),
        .C3_UP(C3_UP), .C3_UPB(C3_UPB), .C3_DN(C3_DN), .C3_DNB(C3_DNB), .C3_VCM(C3_VCM), .C3_VCMB(C3_VCMB),
        .C2_UP(C2_UP), .C2_UPB(C2_UPB), .C2_DN(C2_DN), .C2_DNB(C2_DNB), .C2_VCM(C2_VCM), .C2_VCMB(C2_VCMB),
        .C1_UP(C1_UP), .C1_UPB(C1_UPB), .C1_DN(C1_DN), .C1_DNB(C1_DNB), .C1_VCM(C1_VCM), .C1_VCMB(C1_VCMB),
        .C0_UP(C0_UP), .C0_UPB(C0_UPB), .C0_DN(C0_DN), .C0_DNB(C0_DNB), .C0_VCM(C0_VCM), .C0_VCMB(C0_VCMB),
        .T_VCM(T_VCM), .T_VCMB(T_VCMB), .D(D), .DONE(DONE)
    );

    initial $sdf_annotate(`SDF_FILE, dut);

    assign #(FIRST_DELAY) FIRST_END = FIRST_START;
    assign #(LOOP_DELAY)  LOOP_END  = LOOP_START;

    // -----------------------------------------------------------------------
    // Array
    // -----------------------------------------------------------------------

    // Each group monitor checks break-before-make and records the moves
    wire signed [1:0] level_a,  level_b,  level_c,  level_c4;
    wire signed [1:0] level_c3, level_c2, level_c1, level_c0;
    wire [8:0] defined, complementary;

    sar8_logic_tb_group #(.NAME("A"))  group_a  (A_UP,  A_UPB,  A_DN,  A_DNB,  A_VCM,  A_VCMB,  level_a,  defined[0], complementary[0]);
    sar8_logic_tb_group #(.NAME("B"))  group_b  (B_UP,  B_UPB,  B_DN,  B_DNB,  B_VCM,  B_VCMB,  level_b,  defined[1], complementary[1]);
    sar8_logic_tb_group #(.NAME("C"))  group_c  (C_UP,  C_UPB,  C_DN,  C_DNB,  C_VCM,  C_VCMB,  level_c,  defined[2], complementary[2]);
    sar8_logic_tb_group #(.NAME("C4")) group_c4 (C4_UP, C4_UPB, C4_DN, C4_DNB, C4_VCM, C4_VCMB, level_c4, defined[3], complementary[3]);
    sar8_logic_tb_group #(.NAME("C3")) group_c3 (C3_UP, C3_UPB, C3_DN, C3_DNB, C3_VCM, C3_VCMB, level_c3, defined[4], complementary[4]);
    sar8_logic_tb_group #(.NAME("C2")) group_c2 (C2_UP, C2_UPB, C2_DN, C2_DNB, C2_VCM, C2_VCMB, level_c2, defined[5], complementary[5]);
    sar8_logic_tb_group #(.NAME("C1")) group_c1 (C1_UP, C1_UPB, C1_DN, C1_DNB, C1_VCM, C1_VCMB, level_c1, defined[6], complementary[6]);
    sar8_logic_tb_group #(.NAME("C0")) group_c0 (C0_UP, C0_UPB, C0_DN, C0_DNB, C0_VCM, C0_VCMB, level_c0, defined[7], complementary[7]);

    assign defined[8]       = T_VCM === 1'b1;
    assign complementary[8] = T_VCMB === ~T_VCM;

    // Residue in LSB of the ideal array with top-plate sampling. UP takes
    // plate p to VREF and raises the residue by the group's units.
    real input_lsb;

    function real residue;
        input dummy;
        residue = input_lsb + 32.0 * level_a + 32.0 * level_b + 32.0 * level_c
            + 16.0 * level_c4 + 8.0 * level_c3 + 4.0 * level_c2 + 2.0 * level_c1 + 1.0 * level_c0;
    endfunction

    // -----------------------------------------------------------------------
    // Comparator
    // -----------------------------------------------------------------------

    // Decides on the residue held at the rising edge of CMPCLK, and resets
    // once CMPCLK has fallen. VALID_LAG delays VALID behind OUTP and OUTN,
    // or the outputs behind VALID where it is negative, to measure the
    // logic's margin. The test itself runs with both together.
    real held;

    always @(posedge CMPCLK) begin : decide
        held = residue(0);
        #(DECISION);
        if (VALID_LAG < 0.0) begin
            if (CMPCLK === 1'b1)
                VALID = 1'b1;
            #(-VALID_LAG);
        end
        if (CMPCLK === 1'b1) begin
            OUTP = held > 0.0;
            OUTN = !(held > 0.0);
        end
        if (VALID_LAG > 0.0)
            #(VALID_LAG);
        if (CMPCLK === 1'b1)
            VALID = 1'b1;
    end

    always @(negedge CMPCLK) begin : release_outputs
        #(RELEASE);
        if (CMPCLK !== 1'b1) begin
            OUTP  = 1'b0;
            OUTN  = 1'b0;
            VALID = 1'b0;
        end
    end

    // -----------------------------------------------------------------------
    // Measurements of one conversion
    // -----------------------------------------------------------------------

    integer index;
    integer code;
    integer compares;
    integer late_compares;
    integer floats;
    integer complements;
    integer overlaps;
    integer unknowns;
    integer done_rises;
    integer done_drops;
    integer d_moves;
    integer lead;
    reg [7:0] d_at_done;
    string moves;

    // The conversion just ended, kept until its line is printed
    integer   ended_index, ended_code, ended_compares, ended_late, ended_floats;
    integer   ended_complements, ended_overlaps, ended_unknowns, ended_rises;
    integer   ended_drops, ended_d_moves, ended_lead, ended_fall;
    reg [7:0] ended_d, ended_hold;
    real      ended_input;
    string    ended_moves;
    reg       ended_open;

    realtime clk_fall_time;
    realtime d_change_time;
    realtime done_rise_time;
    reg      armed;

    task clear;
        begin
            compares      = 0;
            late_compares = 0;
            floats        = 0;
            complements   = 0;
            overlaps      = 0;
            unknowns      = 0;
            done_rises    = 0;
            done_drops    = 0;
            d_moves       = 0;
            lead          = 0;
            d_at_done     = 8'bx;
            moves         = "";
        end
    endtask

    // Called by the group monitors
    task record_move;
        input string group;
        input string direction;
        begin
            if (CLK === 1'b0 && (direction != "vcm" || compares > 0)) begin
                if (moves != "")
                    moves = {moves, ","};
                moves = {moves, $sformatf("%s:%s:%0d", group, direction, compares + 1)};
            end
        end
    endtask

    task record_overlap;
        begin
            overlaps = overlaps + 1;
        end
    endtask

    always @(posedge CMPCLK) if (CMPCLK === 1'b1) begin
        compares = compares + 1;
        if (DONE === 1'b1)
            late_compares = late_compares + 1;
        if (defined !== 9'h1ff)
            floats = floats + 1;
        if (complementary !== 9'h1ff)
            complements = complements + 1;
    end

    // Changes between the falling edge of CLK and the fall of DONE are
    // outside the hold window
    always @(D) begin
        d_change_time = $realtime;
        if (DONE === 1'b1 && !(ended_open === 1'b1 && ended_fall == -1))
            d_moves = d_moves + 1;
    end

    always @(posedge DONE) if (DONE === 1'b1) begin
        done_rises     = done_rises + 1;
        done_rise_time = $realtime;
        d_at_done      = D;
        lead           = $rtoi((done_rise_time - d_change_time) * 1000.0);
        if (complementary !== 9'h1ff)
            complements = complements + 1;
        armed = 1'b1;
    end

    // A fall of DONE before the falling edge of CLK ends the hold window
    // early. The fall that follows that edge is timed from it, unless DONE
    // was already low there (ended_fall -2).
    always @(negedge DONE) begin
        if (ended_open === 1'b1 && ended_fall == -1)
            ended_fall = $rtoi(($realtime - clk_fall_time) * 1000.0);
        else if (armed === 1'b1)
            done_drops = done_drops + 1;
    end

    // No output may be unknown once the first conversion has ended
    wire [60:0] outputs = {CMPCLK, SAMPLE, DONE, D, T_VCM, T_VCMB,
        A_UP,  A_UPB,  A_DN,  A_DNB,  A_VCM,  A_VCMB,
        B_UP,  B_UPB,  B_DN,  B_DNB,  B_VCM,  B_VCMB,
        C_UP,  C_UPB,  C_DN,  C_DNB,  C_VCM,  C_VCMB,
        C4_UP, C4_UPB, C4_DN, C4_DNB, C4_VCM, C4_VCMB,
        C3_UP, C3_UPB, C3_DN, C3_DNB, C3_VCM, C3_VCMB,
        C2_UP, C2_UPB, C2_DN, C2_DNB, C2_VCM, C2_VCMB,
        C1_UP, C1_UPB, C1_DN, C1_DNB, C1_VCM, C1_VCMB,
        C0_UP, C0_UPB, C0_DN, C0_DNB, C0_VCM, C0_VCMB};

    always @(outputs) begin
        if (armed === 1'b1 && ^outputs === 1'bx)
            unknowns = unknowns + 1;
    end

    // -----------------------------------------------------------------------
    // Report
    // -----------------------------------------------------------------------

    task report;
        begin
            if (ended_moves == "")
                ended_moves = "none";
            $display("conversion %0d code=%0d input=%.1f d=%0d hold=%0d compares=%0d late_compares=%0d lead=%0d d_moves=%0d done_rises=%0d done_drops=%0d done_fall=%0d overlaps=%0d floats=%0d complements=%0d unknowns=%0d moves=%s",
                ended_index, ended_code, ended_input, ended_d, ended_hold,
                ended_compares, ended_late, ended_lead, ended_d_moves, ended_rises, ended_drops,
                ended_fall, ended_overlaps, ended_floats, ended_complements, ended_unknowns,
                ended_moves);
        end
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    initial begin
        CLK        = 1'b1;
        OUTP       = 1'b0;
        OUTN       = 1'b0;
        VALID      = 1'b0;
        armed      = 1'b0;
        ended_open = 1'b0;
        clear;

        for (index = 0; index <= CONVERSIONS; index = index + 1) begin
            code      = (index * STRIDE) % 256;
            input_lsb = code - 128 + 0.5;

            #(HIGH - HOLD_READ);
            ended_hold = D;
            #(HOLD_READ);

            // Falling edge: the conversion before this one ends here
            ended_index       = index - 1;
            ended_code        = ((index - 1) * STRIDE) % 256;
            ended_input       = ended_code - 128 + 0.5;
            ended_d           = d_at_done;
            ended_compares    = compares;
            ended_late        = late_compares;
            ended_lead        = lead;
            ended_d_moves     = d_moves;
            ended_rises       = done_rises;
            ended_drops       = done_drops;
            ended_overlaps    = overlaps;
            ended_floats      = floats;
            ended_complements = complements;
            ended_unknowns    = unknowns;
            ended_moves       = moves;
            ended_fall        = DONE === 1'b1 ? -1 : -2;  // -1 until DONE falls, -2 if already low
            ended_open        = index > 0;
            clk_fall_time     = $realtime;
            clear;
            CLK = 1'b0;

            #(REPORT);
            if (ended_open)
                report;
            ended_open = 1'b0;

            #(PERIOD - HIGH - REPORT);
            if (index < CONVERSIONS)
                CLK = 1'b1;
        end

        $display("summary conversions=%0d", CONVERSIONS);
        $finish(0);
    end

endmodule

// ---------------------------------------------------------------------------
// Plate monitor of one group
// ---------------------------------------------------------------------------

module sar8_logic_tb_group #(
    parameter NAME = "A"
) (
    input                    UP,
    input                    UP_B,
    input                    DN,
    input                    DN_B,
    input                    VCM,
    input                    VCM_B,
    output reg signed [1:0]  LEVEL,
    output                   DEFINED,
    output                   COMPLEMENTARY
);

    assign DEFINED       = {UP, DN, VCM} === 3'b100 || {UP, DN, VCM} === 3'b010
        || {UP, DN, VCM} === 3'b001;
    assign COMPLEMENTARY = UP_B === ~UP && DN_B === ~DN && VCM_B === ~VCM;

    always @* begin
        LEVEL = UP === 1'b1 ? 2'sd1 : DN === 1'b1 ? -2'sd1 : 2'sd0;
    end

    always @(posedge UP)  sar8_logic_tb.record_move(NAME, "up");
    always @(posedge DN)  sar8_logic_tb.record_move(NAME, "dn");
    always @(posedge VCM) sar8_logic_tb.record_move(NAME, "vcm");

    always @(UP or DN or VCM) begin
        if ((UP === 1'b1) + (DN === 1'b1) + (VCM === 1'b1) > 1)
            sar8_logic_tb.record_overlap;
    end

endmodule
