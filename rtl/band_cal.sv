// Band calibration logic

`timescale 1ns / 1ps

module band_cal (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        cal_start,
    input  logic        manual,
    input  logic [3:0]  manual_code,
    input  logic [11:0] target,
    input  logic [3:0]  window_log2,
    input  logic [5:0]  wait_cycles,
    input  logic [3:0]  settle_cycles,
    input  logic        div_clk,
    output logic [3:0]  band,
    output logic [11:0] count,
    output logic        cal_busy,
    output logic        cal_done,
    output logic        cal_error
);

    typedef enum logic [2:0] {
        ARMED,
        WAIT,
        SETTLE,
        WINDOW,
        RETURN,
        DECIDE,
        DONE
    } state_t;

    typedef enum logic [1:0] {
        STEP_SEARCH,
        STEP_FINAL,
        STEP_NEXT,
        STEP_MANUAL
    } step_t;

    // Mid-band code, used after reset and by the first trial
    localparam logic [3:0] MID_CODE = 4'd8;

    // Reference cycles allowed past the window for the count to return
    localparam int TIMEOUT_MARGIN = 16;

    state_t      state;
    step_t       step;
    logic [16:0] timer;
    logic [1:0]  bit_pos;
    logic [3:0]  trial_code;
    logic [3:0]  held_code;
    logic [11:0] kept_count;
    logic [11:0] next_count;
    logic        kept_valid;
    logic        next_valid;
    logic        window_open;
    logic        flush;
    logic        count_clock_on;

    // Synchronise the asynchronous controls
    logic [1:0] en_meta;
    logic [1:0] start_meta;
    logic [1:0] manual_meta;
    logic       en_seen;
    logic       start_seen;
    logic       manual_seen;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta     <= 2'b00;
            start_meta  <= 2'b00;
            manual_meta <= 2'b00;
            en_seen     <= 1'b0;
            start_seen  <= 1'b0;
            manual_seen <= 1'b0;
        end else begin
            en_meta     <= {en_meta[0], en};
            start_meta  <= {start_meta[0], cal_start};
            manual_meta <= {manual_meta[0], manual};
            en_seen     <= en_meta[1];
            start_seen  <= start_meta[1];
            manual_seen <= manual_meta[1];
        end
    end

    logic en_sync;
    logic manual_sync;
    logic start_event;

    assign en_sync     = en_meta[1];
    assign manual_sync = manual_meta[1];
    assign start_event = (en_sync & ~en_seen)
                       | (start_meta[1] & ~start_seen)
                       | (manual_sync ^ manual_seen);

    // Count domain clear
    // The architecture asks for a flush of any window in flight but not how.
    // A stopped div_clk cannot take a clocked flush, so the count domain and
    // its handshake are cleared asynchronously at every search start, at a
    // time-out and while en is low. The window enable is low whenever the
    // clear is released, so no count flop can change state at that moment.
    logic count_clear_n;

    assign count_clear_n = rst_n & ~flush;

    // Gate the count clock
    // The enable only changes while the window enable is low and the count
    // domain is idle or cleared, so a runt pulse at that moment changes no
    // state.
    logic gate_open;
    logic count_clk;

    always_latch begin
        if (!rst_n)
            gate_open <= 1'b0;
        else if (!div_clk)
            gate_open <= count_clock_on;
    end

    assign count_clk = div_clk & gate_open;

    // Count div_clk edges inside the window
    logic [1:0]  window_meta;
    logic        window_seen;
    logic [11:0] edge_count;
    logic        count_toggle;

    always_ff @(posedge count_clk or negedge count_clear_n) begin
        if (!count_clear_n) begin
            window_meta  <= 2'b00;
            window_seen  <= 1'b0;
            edge_count   <= 12'd0;
            count_toggle <= 1'b0;
        end else begin
            window_meta <= {window_meta[0], window_open};
            window_seen <= window_meta[1];

            // Saturate rather than wrap on long windows
            if (window_meta[1] && !window_seen)
                edge_count <= 12'd1;
            else if (window_meta[1] && edge_count != 12'hfff)
                edge_count <= edge_count + 12'd1;

            // Hand the count over when the window closes
            if (!window_meta[1] && window_seen)
                count_toggle <= ~count_toggle;
        end
    end

    // Return the count to the reference domain
    // edge_count holds still from the toggle until the next window opens,
    // and the next window only opens after this side has taken it.
    logic [1:0] toggle_meta;
    logic       toggle_seen;
    logic       count_ready;

    always_ff @(posedge ref_clk or negedge count_clear_n) begin
        if (!count_clear_n) begin
            toggle_meta <= 2'b00;
            toggle_seen <= 1'b0;
        end else begin
            toggle_meta <= {toggle_meta[0], count_toggle};
            toggle_seen <= toggle_meta[1];
        end
    end

    assign count_ready = toggle_meta[1] ^ toggle_seen;

    // Window length and time-out
    // The configuration inputs are held still while a search runs, so they
    // are read without synchronisers.
    logic [16:0] window_cycles;
    logic [16:0] timeout_cycles;

    assign window_cycles  = 17'd1 << window_log2;
    assign timeout_cycles = window_cycles + 17'(TIMEOUT_MARGIN);

    // Pick the nearer of the final code and the next one
    logic [12:0] kept_gap;
    logic [12:0] next_gap;
    logic        take_next;
    logic [3:0]  final_code;
    logic [11:0] final_count;
    logic        final_error;

    always_comb begin
        kept_gap = (kept_count >= target) ? {1'b0, kept_count - target}
                                          : {1'b0, target - kept_count};
        next_gap = (next_count >= target) ? {1'b0, next_count - target}
                                          : {1'b0, target - next_count};

        take_next   = (trial_code != 4'd15) && next_valid && (next_gap < kept_gap);
        final_code  = take_next ? trial_code + 4'd1 : trial_code;
        final_count = take_next ? next_count : kept_count;

        // A target outside the band ends on an end code
        final_error = ((final_code == 4'd0) && (final_count < target))
                    || ((final_code == 4'd15) && (final_count > target));
    end

    // Trial code with the next bit down set
    logic [3:0] lower_trial;

    always_comb begin
        lower_trial = trial_code;
        lower_trial[bit_pos - 2'd1] = 1'b1;
    end

    // Search sequence
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= ARMED;
            step           <= STEP_SEARCH;
            timer          <= '0;
            bit_pos        <= 2'd3;
            trial_code     <= MID_CODE;
            held_code      <= MID_CODE;
            kept_count     <= '0;
            next_count     <= '0;
            kept_valid     <= 1'b0;
            next_valid     <= 1'b0;
            window_open    <= 1'b0;
            // Low in reset, so that the count domain sees a clear edge in the
            // cycle after reset even when rst_n was low from time zero
            flush          <= 1'b0;
            count_clock_on <= 1'b1;
            band           <= MID_CODE;
            count          <= '0;
            cal_busy       <= 1'b1;
            cal_done       <= 1'b0;
            cal_error      <= 1'b0;
        end else begin
            flush <= ~en_sync;

            if (manual_sync)
                band <= manual_code;

            if (start_event || !en_sync) begin
                // Arm a new search, or a manual readback loop
                timer          <= '0;
                window_open    <= 1'b0;
                count_clock_on <= 1'b1;
                flush          <= 1'b1;
                if (en_sync)
                    state <= WAIT;
                else
                    state <= ARMED;
                if (manual_sync)
                    step <= STEP_MANUAL;
                else
                    step <= STEP_SEARCH;
                if (start_event || state == DONE) begin
                    cal_busy  <= ~manual_sync;
                    cal_done  <= 1'b0;
                    cal_error <= 1'b0;
                end
            end else begin
                case (state)
                    ARMED: begin
                        timer <= '0;
                        state <= WAIT;
                    end

                    // Start wait, counted from en high
                    WAIT: begin
                        timer <= timer + 17'd1;
                        if (timer + 17'd1 >= 17'(wait_cycles)) begin
                            timer <= '0;
                            state <= SETTLE;
                            if (step == STEP_SEARCH) begin
                                bit_pos    <= 2'd3;
                                trial_code <= MID_CODE;
                                band       <= MID_CODE;
                                kept_valid <= 1'b0;
                                next_valid <= 1'b0;
                            end
                        end
                    end

                    SETTLE: begin
                        timer <= timer + 17'd1;
                        if (timer + 17'd1 >= 17'(settle_cycles)) begin
                            timer       <= '0;
                            window_open <= 1'b1;
                            state       <= WINDOW;
                        end
                    end

                    WINDOW: begin
                        timer <= timer + 17'd1;
                        if (timer == window_cycles - 17'd1) begin
                            window_open <= 1'b0;
                            state       <= RETURN;
                        end
                    end

                    RETURN: begin
                        timer <= timer + 17'd1;
                        if (count_ready) begin
                            count <= edge_count;
                            state <= DECIDE;
                            case (step)
                                STEP_SEARCH: begin
                                    // A higher code lowers the frequency
                                    if (edge_count >= target) begin
                                        kept_count <= edge_count;
                                        kept_valid <= 1'b1;
                                    end else begin
                                        trial_code[bit_pos] <= 1'b0;
                                        next_count <= edge_count;
                                        next_valid <= 1'b1;
                                    end
                                end
                                STEP_FINAL: begin
                                    kept_count <= edge_count;
                                    kept_valid <= 1'b1;
                                end
                                STEP_NEXT: begin
                                    next_count <= edge_count;
                                    next_valid <= 1'b1;
                                end
                                STEP_MANUAL: cal_error <= 1'b0;
                                default: ;
                            endcase
                        end else if (timer >= timeout_cycles - 17'd1) begin
                            // Time-out, with the count domain cleared
                            flush <= 1'b1;
                            if (step == STEP_MANUAL) begin
                                cal_error <= 1'b1;
                                timer     <= '0;
                                state     <= SETTLE;
                            end else begin
                                // Restore the code of the last completed search
                                band           <= held_code;
                                cal_busy       <= 1'b0;
                                cal_done       <= 1'b1;
                                cal_error      <= 1'b1;
                                count_clock_on <= 1'b0;
                                state          <= DONE;
                            end
                        end
                    end

                    DECIDE: begin
                        timer <= '0;
                        state <= SETTLE;
                        if (step == STEP_SEARCH && bit_pos != 2'd0) begin
                            // Try the next bit down
                            trial_code <= lower_trial;
                            band       <= lower_trial;
                            bit_pos    <= bit_pos - 2'd1;
                        end else if (step != STEP_MANUAL) begin
                            if (!kept_valid) begin
                                // Count the final code
                                step <= STEP_FINAL;
                                band <= trial_code;
                            end else if (trial_code != 4'd15 && !next_valid) begin
                                // Count the next code
                                step <= STEP_NEXT;
                                band <= trial_code + 4'd1;
                            end else begin
                                // Hold the nearer code
                                band           <= final_code;
                                held_code      <= final_code;
                                count          <= final_count;
                                cal_busy       <= 1'b0;
                                cal_done       <= 1'b1;
                                cal_error      <= final_error;
                                count_clock_on <= 1'b0;
                                state          <= DONE;
                            end
                        end
                    end

                    DONE: ;

                    default: state <= ARMED;
                endcase
            end
        end
    end

endmodule
