// Control logic of igltrimdac. After the synchronised rise of RST_N we force code 1023, let the array settle and
// search TRIM from the MSB down, keeping a bit while CMP says the current is still above IREF. Then the analog part
// is stepped out of calibration one edge at a time and CODE takes over. Every change of the coarse code asserts the
// new row and column one edge before the old ones fall, so the chain always has a selected cell.

module igl_ctrl (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic [9:0]  CODE,
    input  logic        CMP,
    output logic [3:0]  ROW,
    output logic [7:0]  COL,
    output logic [30:0] FINE,
    output logic [5:0]  TRIM,
    output logic        CMP_EN,
    output logic        CAL_EN,
    output logic        REL,
    output logic        HOLD,
    output logic        OA3_EN,
    output logic        DONE,
    output logic        CAL_SAT,
    output logic [5:0]  TRIM_OUT
);

    localparam logic [4:0] SETTLE_LAST = 5'd11;   // 12 cycles at code 1023
    localparam logic [3:0] PHASE_LAST = 4'd9;     // 10 cycles a trim bit: VG takes up to 2.8 us after a step
    localparam logic [4:0] HAND_OVER_LAST = 5'd2; // 3 cycles for OA3 to lift NDUM after REL
    localparam logic [5:0] TRIM_RESET = 6'd32;

    typedef enum logic [3:0] {
        WAIT_RESET,
        SETTLE,
        SEARCH,
        STOP_COMPARATOR,
        CODE_TO_ZERO,
        ZERO_SETTLED,
        LEAVE_CALIBRATION,
        SWITCH_FOLLOWER,
        RELEASE_OUTPUT,
        HAND_OVER,
        RUN
    } state_t;

    // Snake order: odd rows run right to left, so a one-LSB step of C moves only one line
    function automatic logic [3:0] row_line(input logic [4:0] coarse);
        row_line = 4'b0001 << coarse[4:3];
    endfunction

    function automatic logic [7:0] col_line(input logic [4:0] coarse);
        logic [2:0] column;
        column = coarse[3] ? ~coarse[2:0] : coarse[2:0];
        col_line = 8'b0000_0001 << column;
    endfunction

    function automatic logic [30:0] thermometer(input logic [4:0] fine);
        for (int i = 0; i < 31; i++)
            thermometer[i] = (i < fine);
    endfunction

    // Reset release synchroniser
    // RST_N also releases every other register directly. That is safe without a recovery check because, until
    // reset_sync rises, each of them loads its own reset value again (the samples of CMP and CODE are not used yet).
    logic reset_meta, reset_sync;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) {reset_sync, reset_meta} <= 2'b00;
        else        {reset_sync, reset_meta} <= {reset_meta, 1'b1};

    // Comparator synchroniser
    logic cmp_meta, cmp_sync;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) {cmp_sync, cmp_meta} <= 2'b00;
        else        {cmp_sync, cmp_meta} <= {cmp_meta, CMP};

    // User code, sampled every clock
    logic [9:0] code_sample;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) code_sample <= '0;
        else        code_sample <= CODE;

    // Sequencer
    state_t     state;
    logic [4:0] wait_count;
    logic [2:0] trim_bit;
    logic [3:0] phase;
    logic [5:0] trim_next;

    always_comb begin
        trim_next = TRIM;
        if (state == SEARCH) begin
            if (phase == 4'd0)
                trim_next[trim_bit] = 1'b1;
            else if (phase == PHASE_LAST)
                trim_next[trim_bit] = cmp_sync;
        end
    end

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state      <= WAIT_RESET;
            wait_count <= '0;
            trim_bit   <= 3'd5;
            phase      <= '0;
            TRIM       <= TRIM_RESET;
            TRIM_OUT   <= TRIM_RESET;
            CAL_EN     <= 1'b0;
            CMP_EN     <= 1'b0;
            REL        <= 1'b0;
            HOLD       <= 1'b1;
            OA3_EN     <= 1'b0;
            DONE       <= 1'b0;
            CAL_SAT    <= 1'b0;
        end else begin
            TRIM     <= trim_next;
            TRIM_OUT <= trim_next;
            DONE     <= (state == RUN);

            case (state)
                WAIT_RESET:
                    if (reset_sync) begin
                        CAL_EN     <= 1'b1;
                        CMP_EN     <= 1'b1;
                        wait_count <= '0;
                        state      <= SETTLE;
                    end

                SETTLE: begin
                    wait_count <= wait_count + 5'd1;
                    if (wait_count == SETTLE_LAST) begin
                        trim_bit <= 3'd5;
                        phase    <= '0;
                        state    <= SEARCH;
                    end
                end

                // Trial bit, settle, CMP through its synchroniser, decide
                SEARCH: begin
                    phase <= phase + 4'd1;
                    if (phase == PHASE_LAST) begin
                        phase    <= '0;
                        trim_bit <= trim_bit - 3'd1;
                        if (trim_bit == 3'd0)
                            state <= STOP_COMPARATOR;
                    end
                end

                STOP_COMPARATOR: begin
                    CMP_EN  <= 1'b0;
                    CAL_SAT <= (TRIM == 6'd0) || (TRIM == 6'd63);
                    state   <= CODE_TO_ZERO;
                end

                // Two edges for the make-before-break from 1023 to 0
                CODE_TO_ZERO:  state <= ZERO_SETTLED;
                ZERO_SETTLED:  state <= LEAVE_CALIBRATION;

                LEAVE_CALIBRATION: begin
                    CAL_EN <= 1'b0;
                    state  <= SWITCH_FOLLOWER;
                end

                // OA3 takes unit 0's current from NDUM before the pin is connected, so from REL on the pin
                // carries only code 0's current
                SWITCH_FOLLOWER: begin
                    HOLD   <= 1'b0;
                    OA3_EN <= 1'b1;
                    state  <= RELEASE_OUTPUT;
                end

                RELEASE_OUTPUT: begin
                    REL        <= 1'b1;
                    wait_count <= '0;
                    state      <= HAND_OVER;
                end

                // NDUM drooped with NOUT while both were isolated
                HAND_OVER: begin
                    wait_count <= wait_count + 5'd1;
                    if (wait_count == HAND_OVER_LAST)
                        state <= RUN;
                end

                default: state <= RUN;
            endcase
        end
    end

    // Code the select lines move towards
    logic [9:0] goal;

    always_comb begin
        case (state)
            SETTLE, SEARCH, STOP_COMPARATOR: goal = 10'd1023;
            RUN:     goal = code_sample;
            default: goal = 10'd0;
        endcase
    end

    // Make-before-break on ROW and COL
    logic [4:0] coarse_now, coarse_new;
    logic [4:0] fine_new;
    logic       overlap;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            ROW        <= 4'b0001;
            COL        <= 8'b0000_0001;
            FINE       <= '0;
            coarse_now <= '0;
            coarse_new <= '0;
            fine_new   <= '0;
            overlap    <= 1'b0;
        end else if (overlap) begin
            ROW        <= row_line(coarse_new);
            COL        <= col_line(coarse_new);
            FINE       <= thermometer(goal[9:5] == coarse_new ? goal[4:0] : fine_new);
            coarse_now <= coarse_new;
            overlap    <= 1'b0;
        end else if (goal[9:5] != coarse_now) begin
            ROW        <= row_line(coarse_now) | row_line(goal[9:5]);
            COL        <= col_line(coarse_now) | col_line(goal[9:5]);
            // On a step down the new cell is already the lowest selected one during the overlap, so FINE takes
            // its new value now. Keeping the old FINE would drop the output by up to 31 LSB for one clock.
            if (goal[9:5] < coarse_now)
                FINE   <= thermometer(goal[4:0]);
            coarse_new <= goal[9:5];
            fine_new   <= goal[4:0];
            overlap    <= 1'b1;
        end else begin
            FINE <= thermometer(goal[4:0]);
        end
    end

endmodule
