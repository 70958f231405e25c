// Brovane amplitude encoder

module amplitude_encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  code,
    output logic [14:0] en_t,
    output logic [3:0]  en_b
);

    logic [14:0] thermometer;

    // Decode the top nibble
    for (genvar i = 0; i < 15; i++) begin : decode
        assign thermometer[i] = code[7:4] > i;
    end

    // Register every enable
    // Reset asserts without the clock, so every cell switches off as soon as rst_n
    // falls, even with clk stopped. rst_n must be released synchronously to clk.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_t <= '0;
            en_b <= '0;
        end else begin
            en_t <= thermometer;
            en_b <= code[3:0];
        end
    end

endmodule
