// Brovane amplitude encoder reset test

`timescale 1ns / 1ps

module encoder_reset_tb;

    localparam real PERIOD_NS = 4.0;
    localparam int RESET_CYCLES = 8;
    localparam int RUN_CYCLES = 64;

    logic        clk;
    logic        rst_n;
    logic [7:0]  code;
    logic        band_request;
    logic [14:0] en_t;
    logic [3:0]  en_b;
    logic        band_sel;

    int unknown_outputs = 0;
    bit running = 1'b0;

    amplitude_encoder encoder (.*);

    always begin
        wait (running);
        #(PERIOD_NS / 2) clk = ~clk;
    end

    // Count unknown output bits
    task automatic count_unknown(input string when);
        int count;
        count = 0;
        for (int i = 0; i < 15; i++)
            if ($isunknown(en_t[i]))
                count++;
        for (int i = 0; i < 4; i++)
            if ($isunknown(en_b[i]))
                count++;
        if ($isunknown(band_sel))
            count++;
        if (count > 0)
            $display("FAIL at %t: %0d unknown outputs %0s (en_t %b en_b %b band_sel %b)", $realtime, count, when,
                     en_t, en_b, band_sel);
        unknown_outputs += count;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // Power up with every input unknown
        $display("encoder_reset_tb: power-up, clk, rst_n, code and band_request unknown");
        #(PERIOD_NS);

        // Assert reset with no clock
        rst_n = 1'b0;
        #(PERIOD_NS / 4);
        count_unknown("in reset before any clock");

        // Start the clock with the code still unknown
        $display("encoder_reset_tb: %0d clocks in reset with the code and band_request unknown", RESET_CYCLES);
        clk = 1'b0;
        running = 1'b1;
        repeat (RESET_CYCLES) begin
            @(negedge clk);
            count_unknown("in reset");
        end

        // Release reset with known codes and requests
        $display("encoder_reset_tb: %0d clocks after release with known codes and band requests", RUN_CYCLES);
        code = $urandom;
        band_request = 1'b0;
        rst_n = 1'b1;
        repeat (RUN_CYCLES) begin
            @(negedge clk);
            count_unknown($sformatf("after release, code %0d, band_request %b", code, band_request));
            code = $urandom;
            if ($urandom % 8 == 0)
                band_request = ~band_request;
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
