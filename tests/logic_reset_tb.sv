// Reset test: every output of igl_ctrl must be known after reset, with the clock stopped or running
`timescale 1ns / 1ps

module logic_reset_tb;

    localparam real PERIOD = 1000.0;

    logic        CLK = 1'b0;
    logic        RST_N;
    logic [9:0]  CODE = 10'd300;
    logic        CMP = 1'b0;
    logic [3:0]  ROW;
    logic [7:0]  COL;
    logic [30:0] FINE;
    logic [5:0]  TRIM;
    logic [5:0]  TRIM_OUT;
    logic        CMP_EN, CAL_EN, REL, HOLD, OA3_EN, DONE, CAL_SAT;

    bit          clock_running = 1'b0;
    logic [61:0] unknown = '0;

    igl_ctrl dut (
        .CLK, .RST_N, .CODE, .CMP, .ROW, .COL, .FINE, .TRIM, .CMP_EN, .CAL_EN, .REL, .HOLD, .OA3_EN, .DONE,
        .CAL_SAT, .TRIM_OUT
    );

    wire [61:0] outputs = {ROW, COL, FINE, TRIM, CMP_EN, CAL_EN, REL, HOLD, OA3_EN, DONE, CAL_SAT, TRIM_OUT};

    always begin
        #(PERIOD / 2);
        CLK = clock_running ? ~CLK : 1'b0;
    end

    // Comparator stand-in that keeps every bit below 32
    always @(TRIM, CMP_EN) CMP = CMP_EN && TRIM < 6'd32;

    task automatic check(input string when);
        logic [61:0] now;
        now = '0;
        foreach (outputs[i])
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) now[i] = 1'b1;
        if (now != '0)
            $display("%s: %0d outputs unknown (%b)", when, $countones(now), now);
        unknown |= now;
    endtask

    initial begin
        // Power-up with RST_N low and no clock edge at all
        RST_N = 1'b0;
        #(3 * PERIOD) check("RST_N low from power-up, clock stopped");

        // Power-up with RST_N high, then low, clock still stopped
        RST_N = 1'bx;
        #(PERIOD) RST_N = 1'b1;
        #(PERIOD) RST_N = 1'b0;
        #1 check("RST_N falling, clock stopped");

        // Clock running in reset, then release and calibrate
        clock_running = 1'b1;
        repeat (4) @(posedge CLK) #1 check("RST_N low, clock running");
        @(negedge CLK) RST_N = 1'b1;
        repeat (90) @(posedge CLK) #1 check("after release");

        // Stop the clock in the middle of a calibration and reset
        @(negedge CLK) RST_N = 1'b0;
        @(negedge CLK) RST_N = 1'b1;
        repeat (40) @(posedge CLK);
        clock_running = 1'b0;
        #(2 * PERIOD) RST_N = 1'b0;
        #1 check("reset during calibration, clock stopped");

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
