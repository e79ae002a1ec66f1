// Binary-to-thermometer decoder of LAWN. The four low code bits pass straight to the
// binary cells, and the high nibble becomes 15 thermometer lines, where line k is high
// when the nibble exceeds k. All 19 lines go through one retiming register clocked by
// the delayed decoder clock, so the latches downstream see them settle while closed.
// Reset is asynchronous and active low, and plays code 0.

module lawn_decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  code,
    output logic [14:0] therm,
    output logic [3:0]  bin
);

    logic [14:0] therm_next;

    always_comb begin
        for (int k = 0; k < 15; k++) begin
            therm_next[k] = code[7:4] > k[3:0];
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            therm <= '0;
            bin   <= '0;
        end else begin
            therm <= therm_next;
            bin   <= code[3:0];
        end
    end

endmodule
