// Self-checking testbench: igl_ctrl calibrating the real-number model of the array
`timescale 1ns / 1ps

module logic_tb #(
    parameter string MODEL_PARAMETERS = "tests/cases/dac_model_nominal.txt"
);

    localparam real PERIOD = 1000.0;
    localparam real OFFSET = 0.0065;
    localparam real LSB = 50e-9;
    localparam int  DONE_LIMIT = 100;
    localparam int  PRINT_LIMIT = 40;

    typedef enum {FOLLOWS, STUCK_LOW, STUCK_HIGH} comparator_t;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b0;
    logic [9:0]  CODE = '0;
    logic        CMP;
    logic [3:0]  ROW;
    logic [7:0]  COL;
    logic [30:0] FINE;
    logic [5:0]  TRIM;
    logic [5:0]  TRIM_OUT;
    logic        CMP_EN, CAL_EN, REL, HOLD, OA3_EN, DONE, CAL_SAT;

    bit          clock_running = 1'b1;
    bit          monitoring = 1'b0;
    comparator_t comparator = FOLLOWS;
    real         iref = 1023 * LSB;
    real         i_dac;
    logic        any_selected;
    int          failures = 0;

    igl_ctrl dut (
        .CLK, .RST_N, .CODE, .CMP, .ROW, .COL, .FINE, .TRIM, .CMP_EN, .CAL_EN, .REL, .HOLD, .OA3_EN, .DONE,
        .CAL_SAT, .TRIM_OUT
    );

    igl_dac_model #(.PARAMETER_FILE(MODEL_PARAMETERS)) array (
        .ROW, .COL, .FINE, .TRIM, .vout(1.75), .iout(i_dac), .selected(any_selected)
    );

    // Second copy of the model at code 1023, for the exhaustive trim search
    logic [5:0] probe_trim = '0;
    real        i_probe;
    logic       probe_selected;

    igl_dac_model #(.PARAMETER_FILE(MODEL_PARAMETERS)) probe (
        .ROW(4'b1000), .COL(8'b0000_0001), .FINE('1), .TRIM(probe_trim), .vout(1.75), .iout(i_probe),
        .selected(probe_selected)
    );

    // Clock that can be stopped low
    always begin
        #(PERIOD / 2);
        if (clock_running) CLK = ~CLK;
        else               CLK = 1'b0;
    end

    // Comparator
    always @(comparator, CMP_EN, i_dac, iref)
        case (comparator)
            STUCK_LOW:  CMP = 1'b0;
            STUCK_HIGH: CMP = 1'b1;
            default:    CMP = CMP_EN && (1.0 + OFFSET) * i_dac > iref;
        endcase

    task automatic fail(input string message);
        failures++;
        if (failures <= PRINT_LIMIT) $display("FAIL at %t: %s", $realtime, message);
    endtask

    // Code seen by the array: the lowest selected chain position takes the fine divider
    function automatic int lowest_position();
        int row, column;
        lowest_position = -1;
        for (int p = 31; p >= 0; p--) begin
            row = p / 8;
            column = (row % 2 == 0) ? p % 8 : 7 - p % 8;
            if (ROW[row] && COL[column]) lowest_position = p;
        end
    endfunction

    function automatic int effective_code();
        int position, count;
        position = lowest_position();
        count = $countones(FINE);
        if (position < 0) return -1;
        return 32 * position + count;
    endfunction

    function automatic bit is_thermometer(input logic [30:0] lines);
        return lines == (31'h7fff_ffff >> (31 - $countones(lines)));
    endfunction

    // Continuous checks
    always @(ROW, COL)
        if (monitoring && (ROW == '0 || COL == '0))
            fail($sformatf("select lines empty (ROW %b COL %b)", ROW, COL));

    always @(REL, CAL_EN)
        if (monitoring && REL && CAL_EN)
            fail("REL high while CAL_EN is high");

    // NDUM must be OA3's before the pin is connected, else the pin sinks unit 0's current through S_HOLD
    always @(negedge CLK)
        if (monitoring && REL && HOLD)
            fail("REL high while HOLD is high");

    always @(posedge CLK) if (monitoring) begin
        #1;
        if (!is_thermometer(FINE))
            fail($sformatf("FINE is no thermometer: %b", FINE));
        if ($countones(ROW) > 2 || $countones(COL) > 2)
            fail($sformatf("more than two lines (ROW %b COL %b)", ROW, COL));
        if (TRIM_OUT !== TRIM)
            fail($sformatf("TRIM_OUT %0d differs from TRIM %0d", TRIM_OUT, TRIM));
        if (!any_selected)
            fail("model sees no selected cell");
    end

    task automatic check_reset_values(input string when);
        if (ROW !== 4'b0001 || COL !== 8'b0000_0001 || FINE !== '0 || TRIM !== 6'd32 || TRIM_OUT !== 6'd32
            || CMP_EN !== 1'b0 || CAL_EN !== 1'b0 || REL !== 1'b0 || HOLD !== 1'b1 || OA3_EN !== 1'b0
            || DONE !== 1'b0 || CAL_SAT !== 1'b0)
            fail($sformatf("%s: not at reset values (ROW %b COL %b FINE %h TRIM %0d REL %b HOLD %b DONE %b)",
                           when, ROW, COL, FINE, TRIM, REL, HOLD, DONE));
    endtask

    // Highest trim at which the comparator still reads high, or 0 if there is none
    task automatic model_trim(output int expected, output int nearest);
        real best_error;
        expected = 0;
        nearest = 0;
        best_error = 1.0;
        for (int t = 0; t < 64; t++) begin
            probe_trim = t;
            #1;
            if (comparator == STUCK_HIGH || (comparator == FOLLOWS && (1.0 + OFFSET) * i_probe > iref))
                expected = t;
            if ((i_probe - iref) ** 2 < best_error) begin
                best_error = (i_probe - iref) ** 2;
                nearest = t;
            end
        end
    endtask

    // One calibration from a fresh reset, with the release order checked
    task automatic calibrate(input string label);
        int expected, nearest, cycles;
        int cal_en_rise, cmp_en_fall, code_zero, cal_en_fall, rel_rise, hold_fall, oa3_rise, done_rise;

        model_trim(expected, nearest);
        {cal_en_rise, cmp_en_fall, code_zero, cal_en_fall} = {4{-32'sd1}};
        {rel_rise, hold_fall, oa3_rise, done_rise} = {4{-32'sd1}};

        @(negedge CLK) RST_N = 1'b0;
        #1 check_reset_values({label, ", reset with the clock running"});
        repeat (3) @(negedge CLK);
        RST_N = 1'b1;

        cycles = 0;
        while (cycles < 150 && done_rise < 0) begin
            @(posedge CLK);
            #1;
            cycles++;
            if (cal_en_rise < 0 && CAL_EN) begin
                cal_en_rise = cycles;
                if (!CMP_EN) fail({label, ": CMP_EN did not rise with CAL_EN"});
            end
            if (cal_en_rise >= 0 && cycles >= cal_en_rise + 2 && CMP_EN && effective_code() != 1023)
                fail($sformatf("%s: code %0d while calibrating", label, effective_code()));
            if (cal_en_rise >= 0 && cmp_en_fall < 0 && !CMP_EN) cmp_en_fall = cycles;
            if (cmp_en_fall >= 0 && code_zero < 0 && ROW == 4'b0001 && COL == 8'b0000_0001 && FINE == '0)
                code_zero = cycles;
            if (cal_en_rise >= 0 && cal_en_fall < 0 && !CAL_EN) cal_en_fall = cycles;
            if (rel_rise < 0 && REL) rel_rise = cycles;
            if (hold_fall < 0 && !HOLD) hold_fall = cycles;
            if (oa3_rise < 0 && OA3_EN) oa3_rise = cycles;
            if (done_rise < 0 && DONE) done_rise = cycles;
        end

        $display("%s: trim %0d, model allows %0d (nearest %0d), CAL_SAT %b, DONE after %0d cycles", label, TRIM,
                 expected, nearest, CAL_SAT, done_rise);

        if (done_rise < 0 || done_rise >= DONE_LIMIT)
            fail($sformatf("%s: DONE after %0d cycles", label, done_rise));
        if (TRIM != expected)
            fail($sformatf("%s: trim %0d, model allows %0d", label, TRIM, expected));
        if (CAL_SAT !== (expected == 0 || expected == 63))
            fail($sformatf("%s: CAL_SAT %b at trim %0d", label, CAL_SAT, TRIM));
        if (!(cal_en_rise > 0 && code_zero == cmp_en_fall + 2 && cal_en_fall == code_zero + 1
              && hold_fall == cal_en_fall + 1 && oa3_rise == hold_fall && rel_rise == hold_fall + 1
              && done_rise == rel_rise + 4))
            fail($sformatf({"%s: release order, cycles CAL_EN up %0d, CMP_EN down %0d, code 0 %0d, CAL_EN down %0d, ",
                            "REL up %0d, HOLD down %0d, OA3_EN up %0d, DONE up %0d"}, label, cal_en_rise,
                           cmp_en_fall, code_zero, cal_en_fall, rel_rise, hold_fall, oa3_rise, done_rise));
    endtask

    // One code step: on a step up the old code holds through the overlap edge, on a step down the new one is
    // shown at once, and the current never falls below the lower of the two
    task automatic step_code(input int from, input int to, input bit quiet);
        int  codes[4];
        real currents[4];
        bit  overlap_seen;
        real i_from;

        @(negedge CLK) CODE = from;
        repeat (4) @(negedge CLK);
        if (effective_code() != from)
            fail($sformatf("code %0d applied as %0d", from, effective_code()));
        i_from = i_dac;

        CODE = to;
        overlap_seen = 1'b0;
        for (int edge_count = 0; edge_count < 4; edge_count++) begin
            @(posedge CLK);
            #1;
            codes[edge_count] = effective_code();
            currents[edge_count] = i_dac;
            if ($countones(ROW) == 2 || $countones(COL) == 2) overlap_seen = 1'b1;
        end

        foreach (currents[i])
            if (currents[i] < (i_from < currents[3] ? i_from : currents[3]) * (1.0 - 1e-9))
                fail($sformatf("step %0d to %0d: current dips to %g", from, to, currents[i]));

        if (from / 32 == to / 32) begin
            if (codes[0] != from || codes[1] != to || codes[2] != to || overlap_seen)
                fail($sformatf("step %0d to %0d: codes %0d %0d %0d", from, to, codes[0], codes[1], codes[2]));
        end else if (from < to) begin
            if (codes[0] != from || codes[1] != from || codes[2] != to || codes[3] != to || !overlap_seen)
                fail($sformatf("step %0d to %0d: codes %0d %0d %0d %0d, overlap %b", from, to, codes[0],
                               codes[1], codes[2], codes[3], overlap_seen));
        end else if (codes[0] != from || codes[1] != to || codes[2] != to || codes[3] != to || !overlap_seen)
            fail($sformatf("step %0d to %0d: codes %0d %0d %0d %0d, overlap %b", from, to, codes[0], codes[1],
                           codes[2], codes[3], overlap_seen));

        if (!quiet)
            $display("step %0d to %0d: codes %0d %0d %0d %0d", from, to, codes[0], codes[1], codes[2], codes[3]);
    endtask

    // A code that moves on every edge, overlaps included
    task automatic restless_code();
        int sequence_codes[8] = '{0, 40, 300, 1023, 7, 700, 255, 513};
        foreach (sequence_codes[i]) begin
            @(negedge CLK) CODE = sequence_codes[i];
        end
        repeat (5) @(negedge CLK);
        if (effective_code() != 513 || $countones(ROW) != 1 || $countones(COL) != 1)
            fail($sformatf("restless code ends at %0d (ROW %b COL %b)", effective_code(), ROW, COL));
    endtask

    initial begin
        int saved_trim;

        $timeformat(-9, 0, " ns", 0);

        // Reset from power-up with the clock stopped
        clock_running = 1'b0;
        RST_N = 1'b1;
        #(2 * PERIOD) RST_N = 1'b0;
        #1 check_reset_values("power-up reset, clock stopped");
        #(2 * PERIOD) clock_running = 1'b1;
        monitoring = 1'b1;

        // Trim at references across the range
        calibrate("nominal reference");
        iref = 66.0e-6; calibrate("reference 66.0 uA");
        iref = 60.0e-6; calibrate("reference 60.0 uA");
        iref = 55.0e-6; calibrate("reference 55.0 uA");
        iref = 48.0e-6; calibrate("reference 48.0 uA");
        iref = 44.0e-6; calibrate("reference 44.0 uA");
        iref = 41.0e-6; calibrate("reference 41.0 uA");

        // Saturation
        iref = 80.0e-6; calibrate("reference too high");
        iref = 30.0e-6; calibrate("reference too low");
        iref = 1023 * LSB;
        comparator = STUCK_LOW;  calibrate("comparator stuck low");
        comparator = STUCK_HIGH; calibrate("comparator stuck high");
        comparator = FOLLOWS;

        // Code steps after release
        calibrate("before code steps");
        step_code(255, 256, 1'b0);
        step_code(511, 512, 1'b0);
        step_code(31, 32, 1'b0);
        step_code(0, 1023, 1'b0);
        step_code(1023, 0, 1'b0);
        step_code(512, 511, 1'b0);
        step_code(5, 6, 1'b0);
        for (int c = 0; c < 1023; c++) step_code(c, c + 1, 1'b1);
        for (int c = 1023; c > 0; c--) step_code(c, c - 1, 1'b1);
        restless_code();

        // Second reset, once after release and once in the middle of the search
        saved_trim = TRIM;
        @(negedge CLK) RST_N = 1'b0;
        #1 check_reset_values("reset after release");
        @(negedge CLK) RST_N = 1'b1;
        repeat (45) @(posedge CLK);
        #(PERIOD / 4) RST_N = 1'b0;
        #1 check_reset_values("reset during the search");
        calibrate("after a reset during the search");
        if (TRIM != saved_trim)
            fail($sformatf("trim %0d after the second reset, %0d before", TRIM, saved_trim));

        // Reset with the clock stopped after release
        CODE = 10'd700;
        repeat (5) @(negedge CLK);
        clock_running = 1'b0;
        #(2 * PERIOD) RST_N = 1'b0;
        #1 check_reset_values("reset with the clock stopped");
        #(2 * PERIOD) clock_running = 1'b1;
        calibrate("after a reset with the clock stopped");

        monitoring = 1'b0;
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
