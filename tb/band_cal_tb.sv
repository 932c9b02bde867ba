// Band calibration testbench

`timescale 1ns / 1ps

module band_cal_tb;

    localparam real REF_HZ    = 40.0e6;
    localparam real REF_HALF  = 12.5;
    localparam real CENTRE_HZ = 5.50e9;
    localparam real STEP      = 0.0145;
    localparam real START_NS  = 20.0;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        en = 1'b0;
    logic        cal_start = 1'b0;
    logic        manual = 1'b0;
    logic [3:0]  manual_code = 4'd0;
    logic [11:0] target = 12'd2200;
    logic [3:0]  window_log2 = 4'd8;
    logic [5:0]  wait_cycles = 6'd32;
    logic [3:0]  settle_cycles = 4'd8;
    logic        div_clk = 1'b0;
    logic [3:0]  band;
    logic [11:0] count;
    logic        cal_busy;
    logic        cal_done;
    logic        cal_error;

    band_cal dut (.*);

    // Reference clock, 40 MHz
    always #(REF_HALF) ref_clk = ~ref_clk;

    // Behavioural VCO and divider
    // The divided clock follows the band code with no settling and stops
    // while en is low or the oscillator is held dead. Edge times are
    // accumulated as reals, so rounding to the time precision does not build
    // up over a window.
    real  process_scale = 1.0;
    logic vco_dead = 1'b0;

    function automatic real divided_hz(input logic [3:0] code);
        return CENTRE_HZ * process_scale * (1.0 + STEP * (8.0 - code)) / 16.0;
    endfunction

    function automatic real expected_count(input logic [3:0] code);
        return divided_hz(code) * (2.0 ** window_log2) / REF_HZ;
    endfunction

    real next_edge;

    always begin
        div_clk = 1'b0;
        wait (en && !vco_dead);
        #(START_NS);
        next_edge = $realtime;
        while (en && !vco_dead) begin
            next_edge = next_edge + 0.5e9 / divided_hz(band);
            #(next_edge - $realtime);
            div_clk = ~div_clk;
        end
    end

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    // Check every count the logic reports against the model
    int          failures = 0;
    int          counts_seen = 0;
    logic        monitor_on = 1'b1;
    logic [11:0] last_count = 12'd0;

    always @(negedge ref_clk) begin
        if (rst_n && monitor_on && count != last_count && count != 0) begin
            counts_seen++;
            if (magnitude(real'(count) - expected_count(band)) > 1.0) begin
                failures++;
                $display("  miss: count %0d at code %0d, model gives %0.1f",
                         count, band, expected_count(band));
            end
        end
        last_count = count;
    end

    // Helpers
    function automatic int nearest_code();
        real best_error;
        real error;
        int  best;
        best = 0;
        best_error = 1.0e30;
        for (int code = 0; code < 16; code++) begin
            error = magnitude(divided_hz(code) * 16.0 - CENTRE_HZ);
            if (error < best_error) begin
                best_error = error;
                best = code;
            end
        end
        return best;
    endfunction

    function automatic real error_pct(input logic [3:0] code);
        return 100.0 * (divided_hz(code) * 16.0 - CENTRE_HZ) / CENTRE_HZ;
    endfunction

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("  miss: %s", what);
        end
    endtask

    task automatic cycles(input int n);
        repeat (n) @(posedge ref_clk);
    endtask

    task automatic wait_done(input int limit, output bit finished);
        int n;
        n = 0;
        finished = 1'b0;
        while (n < limit) begin
            @(posedge ref_clk);
            n++;
            if (cal_done) begin
                finished = 1'b1;
                break;
            end
        end
    endtask

    task automatic restart(input real scale);
        rst_n = 1'b0;
        en = 1'b0;
        cal_start = 1'b0;
        manual = 1'b0;
        vco_dead = 1'b0;
        target = 12'd2200;
        window_log2 = 4'd8;
        wait_cycles = 6'd32;
        settle_cycles = 4'd8;
        process_scale = scale;
        cycles(4);
        rst_n = 1'b1;
    endtask

    task automatic expect_lock(input string name);
        bit finished;
        wait_done(20000, finished);
        check(finished, "no cal_done");
        check(!cal_error, "cal_error set");
        check(!cal_busy, "cal_busy still set");
        check(band == nearest_code(), $sformatf("code %0d, nearest is %0d", band, nearest_code()));
        check(magnitude(error_pct(band)) < 1.0, $sformatf("error %0.2f%%", error_pct(band)));
        cycles(4);
        check(!dut.gate_open, "count clock not gated after the search");
        $display("  %s: code %0d, count %0d, error %0.2f%%", name, band, count, error_pct(band));
    endtask

    task automatic finish_case(input string name, input int failures_before);
        $display("case %s: %s", name, (failures == failures_before) ? "pass" : "FAIL");
    endtask

    // Window opening times, for the start wait and search length checks
    realtime window_rise;
    int      windows_opened = 0;

    always @(posedge dut.window_open) begin
        window_rise = $realtime;
        windows_opened++;
    end

    // Cases
    task automatic out_of_band(input string name, input logic [11:0] value,
                               input logic [3:0] code);
        int failures_before;
        bit finished;
        failures_before = failures;
        $display("case %s", name);
        restart(1.0);
        target = value;
        en = 1'b1;
        wait_done(20000, finished);
        check(finished && cal_error, "no cal_error");
        check(band == code, $sformatf("code %0d, expected %0d", band, code));
        $display("  %s: code %0d, count %0d, error flag %0b", name, band, count, cal_error);
        finish_case(name, failures_before);
    endtask

    initial begin
        int      start_failures;
        bit      finished;
        realtime en_rise;
        int      windows_before;
        logic [3:0] code_before;

        // Normal search at three process points
        for (int corner = 0; corner < 3; corner++) begin
            real scale;
            scale = (corner == 0) ? 0.95 : (corner == 1) ? 1.0 : 1.055;
            start_failures = failures;
            $display("case normal, frequency scale %0.3f", scale);
            restart(scale);
            en = 1'b1;
            expect_lock("normal");
            finish_case($sformatf("normal_%0.3f", scale), start_failures);
        end

        // Late en, at 2, 7.5 and 20 us after reset
        for (int delay = 0; delay < 3; delay++) begin
            int late_cycles;
            late_cycles = (delay == 0) ? 80 : (delay == 1) ? 300 : 800;
            start_failures = failures;
            $display("case late_en, en %0d cycles after reset", late_cycles);
            restart(1.055);
            windows_before = windows_opened;
            cycles(late_cycles);
            check(cal_busy && !cal_done && !cal_error, "flags changed before en");
            check(windows_opened == windows_before, "window opened before en");
            en = 1'b1;
            en_rise = $realtime;
            @(posedge dut.window_open);
            #1;
            check(window_rise - en_rise >= 32 * 2.0 * REF_HALF,
                  $sformatf("first window %0.1f ns after en", window_rise - en_rise));
            expect_lock("late_en");
            finish_case($sformatf("late_en_%0d", late_cycles), start_failures);
        end

        // Dead divider output
        start_failures = failures;
        $display("case dead_div");
        restart(1.0);
        vco_dead = 1'b1;
        en = 1'b1;
        wait_done(32 + 8 + 256 + 16 + 20, finished);
        check(finished, "no time-out");
        check(cal_error, "cal_error not set");
        check(!cal_busy, "cal_busy still set");
        check(band == 4'd8, $sformatf("code %0d after time-out, expected 8", band));
        cycles(4);
        check(!dut.gate_open, "count clock not gated after the time-out");
        $display("  dead_div: time-out with code %0d", band);
        vco_dead = 1'b0;
        process_scale = 1.055;
        cal_start = 1'b1;
        cycles(4);
        cal_start = 1'b0;
        expect_lock("recovered");
        code_before = band;
        vco_dead = 1'b1;
        cal_start = 1'b1;
        cycles(4);
        cal_start = 1'b0;
        wait_done(400, finished);
        check(finished && cal_error, "no time-out on the second search");
        check(band == code_before, $sformatf("code %0d after time-out, last good %0d", band, code_before));
        vco_dead = 1'b0;
        finish_case("dead_div", start_failures);

        // Reset during a window
        start_failures = failures;
        $display("case reset_in_window");
        restart(0.95);
        en = 1'b1;
        @(posedge dut.window_open);
        @(posedge dut.window_open);
        cycles(100);
        rst_n = 1'b0;
        #7;
        check(count == 0 && band == 4'd8 && !cal_done, "outputs not reset");
        cycles(3);
        rst_n = 1'b1;
        expect_lock("reset_in_window");
        finish_case("reset_in_window", start_failures);

        // Targets outside the band
        out_of_band("target_above", 12'd2600, 4'd0);
        out_of_band("target_below", 12'd1800, 4'd15);

        // Target just inside the top band, so code 0 is counted last
        start_failures = failures;
        $display("case target_top_edge");
        restart(1.0);
        target = 12'($rtoi(expected_count(4'd0))) - 12'd2;
        en = 1'b1;
        wait_done(20000, finished);
        check(finished && !cal_error, "cal_error set or no cal_done");
        check(band == 4'd0, $sformatf("code %0d, expected 0", band));
        $display("  target_top_edge: target %0d, code %0d, count %0d", target, band, count);
        finish_case("target_top_edge", start_failures);

        // Manual override with readback
        start_failures = failures;
        $display("case manual");
        restart(1.0);
        en = 1'b1;
        expect_lock("before_manual");
        manual_code = 4'd3;
        manual = 1'b1;
        cycles(4);
        check(band == 4'd3, $sformatf("band %0d, expected manual code 3", band));
        check(!cal_busy && !cal_done, "calibration flags set in manual mode");
        cycles(2000);
        check(count != 0 && magnitude(real'(count) - expected_count(4'd3)) <= 1.0,
              $sformatf("readback count %0d", count));

        // A window that spans the code change gives a mixed count
        monitor_on = 1'b0;
        manual_code = 4'd12;
        cycles(600);
        monitor_on = 1'b1;
        cycles(600);
        check(band == 4'd12, "band did not follow manual_code");
        check(magnitude(real'(count) - expected_count(4'd12)) <= 1.0,
              $sformatf("readback count %0d at code 12", count));
        $display("  manual: readback counts %0d at code %0d", count, band);
        manual = 1'b0;
        expect_lock("after_manual");
        finish_case("manual", start_failures);

        // en falling mid-search and rising again
        start_failures = failures;
        $display("case en_drop");
        restart(1.055);
        en = 1'b1;
        @(posedge dut.window_open);
        @(posedge dut.window_open);
        cycles(120);
        en = 1'b0;
        cycles(40);
        check(cal_busy && !cal_done, "flags wrong while en is low");
        windows_before = windows_opened;
        cycles(400);
        check(windows_opened == windows_before, "window opened while en was low");
        en = 1'b1;
        en_rise = $realtime;
        @(posedge dut.window_open);
        #1;
        check(band == 4'd8, $sformatf("new search began at code %0d", band));
        check(window_rise - en_rise >= 32 * 2.0 * REF_HALF, "start wait not counted from en");
        windows_before = windows_opened;
        expect_lock("en_drop");
        check(windows_opened - windows_before >= 3,
              $sformatf("only %0d windows after en rose", windows_opened - windows_before + 1));
        finish_case("en_drop", start_failures);

        // cal_start while en is low
        start_failures = failures;
        $display("case start_en_low");
        restart(0.95);
        en = 1'b1;
        expect_lock("first");
        en = 1'b0;
        cycles(20);
        cal_start = 1'b1;
        cycles(4);
        cal_start = 1'b0;
        windows_before = windows_opened;
        cycles(600);
        check(cal_busy && !cal_done, "search not held pending while en is low");
        check(windows_opened == windows_before, "window opened while en was low");
        en = 1'b1;
        en_rise = $realtime;
        @(posedge dut.window_open);
        #1;
        check(window_rise - en_rise >= 32 * 2.0 * REF_HALF, "start wait not counted from en");
        expect_lock("start_en_low");
        finish_case("start_en_low", start_failures);

        // Transistor bench settings
        start_failures = failures;
        $display("case short_window");
        restart(1.0);
        window_log2 = 4'd2;
        wait_cycles = 6'd2;
        settle_cycles = 4'd2;
        target = 12'($rtoi(expected_count(4'd8) + 0.5));
        en = 1'b1;
        wait_done(400, finished);
        check(finished && !cal_error, "short search did not finish cleanly");
        check(band >= 4'd6 && band <= 4'd10, $sformatf("code %0d", band));
        check(magnitude(real'(count) - real'(target)) <= 1.0,
              $sformatf("count %0d against target %0d", count, target));
        $display("  short_window: target %0d, code %0d, count %0d", target, band, count);
        finish_case("short_window", start_failures);

        check(counts_seen > 50, $sformatf("only %0d counts seen", counts_seen));
        $display("counts checked against the model: %0d", counts_seen);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
