// Brovane amplitude encoder

module amplitude_encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  code,
    input  logic        band_request,
    output logic [14:0] en_t,
    output logic [3:0]  en_b,
    output logic        band_sel
);

    // Band change sequence, in code periods from the edge k that first sees a new
    // band_request: the enables fall at edge k, band_sel follows at edge k+1 after a
    // whole period with every cell off, and the code returns at edge k+4. The three
    // periods after the toggle cover the 6.3 ns that both switch gates take to
    // settle, with the 2 ns output budget and the level shifter's delay on top.
    // They do not cover the bias of the switch nodes, which is still settling
    // when the code returns.
    localparam logic [2:0] HOLD_PERIODS = 3'd4;

    logic [14:0] thermometer;
    logic [2:0]  hold;
    logic [2:0]  hold_next;
    logic        band_change;

    // Decode the top nibble
    for (genvar i = 0; i < 15; i++) begin : decode
        assign thermometer[i] = code[7:4] > i;
    end

    // Count the hold down
    // band_request is compared ahead of any register, so the enables fall at the
    // edge that first sees it, the first edge after reset included. A request that
    // changes again while the switch gates settle starts the hold over, so the last
    // toggle is always followed by three periods with the cells off.
    assign band_change = band_request != band_sel;

    always_comb begin
        if (hold == HOLD_PERIODS)
            hold_next = HOLD_PERIODS - 3'd1;
        else if (band_change)
            hold_next = HOLD_PERIODS;
        else if (hold != 3'd0)
            hold_next = hold - 3'd1;
        else
            hold_next = 3'd0;
    end

    // Register every enable and the band
    // Reset asserts without the clock, so every cell switches off as soon as rst_n
    // falls, even with clk stopped. rst_n must be released synchronously to clk.
    // band_sel resets to 1 (both switches closed, low band), the state in which the
    // channel bench and the model are characterised. Reset moves band_sel at once too,
    // so assert it with the code at 0 whenever band_sel may be 0.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_t     <= '0;
            en_b     <= '0;
            band_sel <= 1'b1;
            hold     <= '0;
        end else begin
            hold <= hold_next;
            if (hold == HOLD_PERIODS)
                band_sel <= band_request;
            if (hold_next != 3'd0) begin
                en_t <= '0;
                en_b <= '0;
            end else begin
                en_t <= thermometer;
                en_b <= code[3:0];
            end
        end
    end

endmodule
