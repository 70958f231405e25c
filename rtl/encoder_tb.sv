// Brovane amplitude encoder testbench

`timescale 1ns / 1ps

module encoder_tb;

    localparam real PERIOD_NS = 4.0;
    localparam int RESET_CYCLES = 40;
    localparam int RANDOM_CYCLES = 4000;

    // A band change holds the code at 0 for this many code periods
    localparam int HOLD_PERIODS = 4;

    // The code may return this many periods after band_sel moves
    localparam int SETTLE_PERIODS = 3;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [7:0]  code;
    logic        band_request;
    logic [14:0] en_t;
    logic [3:0]  en_b;
    logic        band_sel;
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

    function automatic logic enables_low();
        return en_t === '0 && en_b === '0;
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

    // Check the reset state
    task automatic check_reset(input string when);
        if (en_t !== '0 || en_b !== '0 || band_sel !== 1'b1)
            fail($sformatf("%0s: en_t %b en_b %b band_sel %b, expected all 0 and band_sel 1",
                           when, en_t, en_b, band_sel));
    endtask

    // Check one sample per clock after a band change
    // bands holds the expected band_sel and states the enables ("z" all low,
    // "c" the code), one character for each negative edge from the next one.
    task automatic expect_samples(input string label, input logic [7:0] value,
                                  input string bands, input string states);
        for (int sample = 0; sample < bands.len(); sample++) begin
            @(negedge clk);
            check_model($sformatf("%0s, sample %0d", label, sample + 1));
            if (band_sel !== (bands[sample] == "1"))
                fail($sformatf("%0s, sample %0d: band_sel %b, expected %0s",
                               label, sample + 1, band_sel, bands.substr(sample, sample)));
            if (states[sample] == "z") begin
                if (!enables_low())
                    fail($sformatf("%0s, sample %0d: en_t %b en_b %b, expected all 0 in the hold",
                                   label, sample + 1, en_t, en_b));
            end else begin
                check_enables(value, $sformatf("%0s, sample %0d", label, sample + 1));
            end
        end
    endtask

    // Watch every move of band_sel
    always @(band_sel)
        if (rst_n === 1'b1 && !enables_low())
            fail($sformatf("band_sel moved to %b with en_t %b en_b %b", band_sel, en_t, en_b));

    // Check the sequence rules after every clock edge
    // The stimulus changes only at negative edges, so a quarter period after a
    // positive edge code and band_request still hold the values that edge took.
    logic last_band = 1'b1;
    logic last_low = 1'b1;
    logic last_request = 1'b1;
    int since_move = 1000;
    int request_edges = 0;

    always @(posedge clk) begin
        #(PERIOD_NS / 4);
        if (rst_n !== 1'b1) begin
            last_band = band_sel;
            last_low = 1'b1;
            since_move = 1000;
            request_edges = 0;
        end else begin
            if (band_sel !== last_band) begin
                if (!enables_low() || !last_low)
                    fail($sformatf("band_sel moved to %b without a whole period of zero enables before it",
                                   band_sel));
                since_move = 0;
            end else if (since_move < 1000) begin
                since_move++;
            end
            if (since_move < SETTLE_PERIODS && !enables_low())
                fail($sformatf("code %0d returned %0d periods after band_sel moved", code, since_move));
            if (!enables_low() && (en_t !== expected_thermometer(code) || en_b !== code[3:0]))
                fail($sformatf("code %0d: en_t %b en_b %b are neither all 0 nor the code",
                               code, en_t, en_b));

            // Settle on a steady request within the hold
            request_edges = (band_request === last_request) ? request_edges + 1 : 1;
            if (request_edges > HOLD_PERIODS && band_sel !== band_request)
                fail($sformatf("band_sel %b, request %b steady for %0d edges", band_sel, band_request,
                               request_edges));
            if (request_edges > HOLD_PERIODS && (en_t !== expected_thermometer(code) || en_b !== code[3:0]))
                fail($sformatf("code %0d still held (en_t %b en_b %b) with the request steady for %0d edges",
                               code, en_t, en_b, request_edges));
            last_band = band_sel;
            last_low = enables_low();
            last_request = band_request;
        end
    end

    initial begin
        $timeformat(-9, 1, " ns", 0);
        rst_n = 1'b0;
        code = 8'd0;
        band_request = 1'b0;

        // Hold reset while the code and the request change
        $display("encoder_tb: %0d cycles in reset with the code and band_request changing", RESET_CYCLES);
        repeat (RESET_CYCLES) begin
            @(negedge clk);
            code = $urandom;
            band_request = $urandom;
            check_reset($sformatf("in reset, code %0d", code));
            check_model("in reset");
        end

        // Release reset in the low band
        @(negedge clk);
        code = 8'd0;
        band_request = 1'b1;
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

        // Change band at full code
        $display("encoder_tb: band changes at full code and at code 170");
        band_request = 1'b0;
        expect_samples("to band 0 at code 255", 8'd255, "100000", "zzzzcc");
        band_request = 1'b1;
        expect_samples("to band 1 at code 255", 8'd255, "011111", "zzzzcc");

        // Change band and code together
        code = 8'd170;
        band_request = 1'b0;
        expect_samples("to band 0 with code 170", 8'd170, "100000", "zzzzcc");
        code = 8'd255;
        band_request = 1'b1;
        expect_samples("to band 1 with code 255", 8'd255, "011111", "zzzzcc");

        // Change band at code 0
        $display("encoder_tb: band change at code 0");
        code = 8'd0;
        band_request = 1'b0;
        expect_samples("to band 0 at code 0", 8'd0, "100000", "zzzzcc");
        code = 8'd255;
        expect_samples("code 255 in band 0", 8'd255, "00", "cc");

        // Change the request again while the switch gates settle
        // band_sel moves back two edges after its first move, and the code
        // returns three periods after that.
        $display("encoder_tb: request changed again during the hold");
        band_request = 1'b1;
        expect_samples("to band 1, first move", 8'd255, "01", "zz");
        band_request = 1'b0;
        expect_samples("back to band 0 during the hold", 8'd255, "1000000", "zzzzccc");

        // Withdraw the request before band_sel moves
        $display("encoder_tb: request withdrawn before band_sel moves");
        band_request = 1'b1;
        @(negedge clk);
        if (!enables_low() || band_sel !== 1'b0)
            fail($sformatf("one edge after the request: en_t %b en_b %b band_sel %b, expected all 0 and band 0",
                           en_t, en_b, band_sel));
        band_request = 1'b0;
        expect_samples("request withdrawn", 8'd255, "000000", "zzzccc");

        // Toggle the request at random
        $display("encoder_tb: %0d cycles of random codes and band requests", RANDOM_CYCLES);
        repeat (RANDOM_CYCLES) begin
            @(negedge clk);
            check_model("random run");
            code = $urandom;
            if ($urandom % 6 == 0)
                band_request = ~band_request;
        end

        // Return to the low band at full code
        code = 8'd255;
        band_request = 1'b1;
        repeat (2 * HOLD_PERIODS) @(negedge clk);
        check_enables(code, "back in band 1");

        // Assert reset between clock edges
        $display("encoder_tb: reset asserted between clock edges at code 255");
        #(PERIOD_NS / 8);
        rst_n = 1'b0;
        #(PERIOD_NS / 8);
        check_reset("before a clock edge in reset");
        check_model("reset without a clock edge");

        // Restart from reset at full code
        @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        check_enables(code, "after the second release");

        // Release reset into the high band
        // The enables stay low until both switch gates have moved and settled.
        $display("encoder_tb: reset released with band_request 0");
        @(negedge clk);
        rst_n = 1'b0;
        band_request = 1'b0;
        @(negedge clk);
        check_reset("in reset before the high band");
        rst_n = 1'b1;
        expect_samples("release into band 0", 8'd255, "100000", "zzzzcc");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
