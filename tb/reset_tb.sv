// Band calibration reset test

`timescale 1ns / 1ps

module reset_tb;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        en = 1'b1;
    logic        cal_start = 1'b0;
    logic        manual = 1'b0;
    logic [3:0]  manual_code = 4'd5;
    logic [11:0] target = 12'd2200;
    logic [3:0]  window_log2 = 4'd2;
    logic [5:0]  wait_cycles = 6'd2;
    logic [3:0]  settle_cycles = 4'd2;
    logic        div_clk = 1'b0;
    logic [3:0]  band;
    logic [11:0] count;
    logic        cal_busy;
    logic        cal_done;
    logic        cal_error;

    band_cal dut (.*);

    // Reference clock at 40 MHz and a divided clock near 344 MHz
    always #12.5 ref_clk = ~ref_clk;
    always #1.454 div_clk = ~div_clk;

    // Count output bits that are X or Z
    logic [18:0] outputs;
    logic [18:0] unknown = '0;

    assign outputs = {band, count, cal_busy, cal_done, cal_error};

    task automatic sample(input string when);
        logic [18:0] now_unknown;
        for (int i = 0; i < 19; i++)
            now_unknown[i] = $isunknown(outputs[i]);
        unknown = unknown | now_unknown;
        $display("%s: band %b count %b busy %b done %b error %b", when,
                 band, count, cal_busy, cal_done, cal_error);
    endtask

    initial begin
        int unknown_outputs;

        // Reset held from time zero, then an asserted edge
        repeat (3) @(posedge ref_clk);
        sample("in reset from time zero");
        rst_n = 1'b1;
        #3;
        rst_n = 1'b0;
        #1;
        sample("after the reset edge");
        repeat (4) @(posedge ref_clk);
        sample("four cycles into reset");

        // Release and run a few cycles
        rst_n = 1'b1;
        repeat (5) @(posedge ref_clk);
        #1;
        sample("five cycles after release");
        repeat (40) @(posedge ref_clk);
        #1;
        sample("forty-five cycles after release");

        unknown_outputs = 0;
        for (int i = 0; i < 19; i++)
            unknown_outputs += unknown[i];
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
