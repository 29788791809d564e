// Sinc3 decimator by 64 for the modulator's bitstream.

module cupfir_sinc3 (
    input  logic               clk,
    input  logic               rst_n,   // synchronous, active low
    input  logic               bs,
    output logic signed [18:0] data,
    output logic               valid
);

    // The integrators wrap modulo 2^20, which is exact because every output lies within +-2^18.
    localparam int Width = 20;
    localparam logic signed [Width-1:0] FullScale = Width'(1) <<< 18;

    logic signed [Width-1:0] sample;
    logic signed [Width-1:0] integrator1, integrator2, integrator3;
    logic signed [Width-1:0] previous1, previous2, previous3;  // comb delays, one output sample
    logic signed [Width-1:0] comb1, comb2, comb3;
    logic [5:0] phase;

    // bit 1 is +1, bit 0 is -1
    assign sample = {{(Width-1){~bs}}, 1'b1};

    // INTEGRATORS AT THE INPUT RATE
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
            phase <= '0;
        end else begin
            integrator1 <= integrator1 + sample;
            integrator2 <= integrator2 + integrator1;
            integrator3 <= integrator3 + integrator2;
            phase <= phase + 6'd1;
        end
    end

    // COMBS AT THE OUTPUT RATE
    assign comb1 = integrator3 - previous1;
    assign comb2 = comb1 - previous2;
    assign comb3 = comb2 - previous3;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            previous1 <= '0;
            previous2 <= '0;
            previous3 <= '0;
            data <= '0;
            valid <= 1'b0;
        end else begin
            valid <= phase == 6'd63;
            if (phase == 6'd63) begin
                previous1 <= integrator3;
                previous2 <= comb1;
                previous3 <= comb2;
                // +2^18 (every bit a 1) is the one code outside 19 bits, so it reads as 2^18 - 1
                data <= comb3 == FullScale ? 19'sh3ffff : comb3[18:0];
            end
        end
    end

endmodule
