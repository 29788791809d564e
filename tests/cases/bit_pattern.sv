// Fixed pseudo-random bit source with the modulator model's ports, for tests of the decimator bench.

module cupfir_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       mode,
    input  logic [2:0] trim,
    input  real        vin,
    output logic       bs
);

    logic [15:0] state;

    always @(posedge clk) begin
        if (!rst_n) begin
            state <= 16'hace1;
            bs <= 1'b0;
        end else begin
            state <= {state[14:0], state[15] ^ state[13] ^ state[12] ^ state[10]};
            bs <= state[15];
        end
    end

endmodule
