`timescale 1ns / 1ps

module decimator_reset_tb;

    localparam int Ratio = 64;
    localparam int CheckedCycles = 6 * Ratio;
    localparam int Seed = 7;

    // every input and register starts unknown
    logic clk;
    logic rst_n;
    logic bs;
    logic signed [18:0] data;
    logic valid;

    int unknown = 0;
    int seed = Seed;

    cupfir_sinc3 dut (.clk(clk), .rst_n(rst_n), .bs(bs), .data(data), .valid(valid));

    function automatic int unknown_bits();
        int count = 0;
        foreach (data[i])
            if (data[i] !== 1'b0 && data[i] !== 1'b1) count++;
        if (valid !== 1'b0 && valid !== 1'b1) count++;
        return count;
    endfunction

    initial begin
        #100;
        clk = 1'b0;
        forever #39.0625 clk = ~clk;
    end

    // A single reset edge must clear every output, with rst_n and bs unknown before it.
    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        for (int cycle = 0; cycle < CheckedCycles; cycle++) begin
            bs = $random(seed) & 1;
            unknown += unknown_bits();
            @(negedge clk);
        end
        $display("cycles checked %0d", CheckedCycles);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
