// Brovane amplitude encoder testbench

`timescale 1ns / 1ps

module encoder_tb;

    localparam real PERIOD_NS = 4.0;
    localparam int RESET_CYCLES = 40;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [7:0]  code;
    logic [14:0] en_t;
    logic [3:0]  en_b;
    real out_re;
    real out_im;
    real pout_dbm;
    logic known;
    logic thermometer;

    int failures = 0;
    logic [7:0] applied;
    real amplitude;
    real previous_amplitude;

    amplitude_encoder encoder (.*);
    brovane_model model (.*);

    always #(PERIOD_NS / 2) clk = ~clk;

    function automatic logic [14:0] expected_thermometer(input logic [7:0] value);
        logic [14:0] result;
        for (int i = 0; i < 15; i++)
            result[i] = value[7:4] > i;
        return result;
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %t: %0s", $realtime, message);
    endtask

    // Check the enables for one code
    task automatic check_enables(input logic [7:0] value, input string when);
        if (en_t !== expected_thermometer(value) || en_b !== value[3:0])
            fail($sformatf("%0s, code %0d: en_t %b en_b %b, expected %b %b", when, value,
                           en_t, en_b, expected_thermometer(value), value[3:0]));
    endtask

    // Check the model's flags
    task automatic check_model(input string when);
        if (known !== 1'b1 || thermometer !== 1'b1)
            fail($sformatf("%0s: model flags known %b thermometer %b", when, known, thermometer));
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        rst_n = 1'b0;
        code = 8'd0;

        // Hold reset while the code changes
        $display("encoder_tb: %0d cycles in reset with the code changing", RESET_CYCLES);
        repeat (RESET_CYCLES) begin
            @(negedge clk);
            code = $urandom;
            if (en_t !== '0 || en_b !== '0)
                fail($sformatf("in reset, code %0d: en_t %b en_b %b, expected all 0", code, en_t, en_b));
            check_model("in reset");
        end

        // Release reset
        @(negedge clk);
        code = 8'd0;
        rst_n = 1'b1;
        applied = code;

        // Sweep every code, one a clock
        $display("encoder_tb: codes 0 to 255, one a clock");
        for (int value = 0; value < 256; value++) begin
            @(negedge clk);
            check_enables(applied, "one clock after the code");
            check_model($sformatf("code %0d", applied));
            amplitude = $sqrt(out_re * out_re + out_im * out_im);
            if (applied > 0 && !(amplitude > previous_amplitude))
                fail($sformatf("model amplitude %.6g V at code %0d does not rise from %.6g V at code %0d",
                               amplitude, applied, previous_amplitude, applied - 1));
            previous_amplitude = amplitude;

            // Apply the next code and check that it waits for the clock
            if (value < 255) begin
                code = value + 1;
                #(PERIOD_NS / 4);
                check_enables(applied, "before the clock edge");
                applied = code;
            end
        end

        // Assert reset between clock edges
        $display("encoder_tb: reset asserted between clock edges at code 255");
        #(PERIOD_NS / 8);
        rst_n = 1'b0;
        #(PERIOD_NS / 8);
        if (en_t !== '0 || en_b !== '0)
            fail($sformatf("before a clock edge in reset: en_t %b en_b %b, expected all 0", en_t, en_b));
        check_model("reset without a clock edge");

        // Restart from reset at full code
        @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        check_enables(code, "after the second release");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
