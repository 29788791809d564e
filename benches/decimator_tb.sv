`timescale 1ns / 1fs

module decimator_tb;

    localparam int Ratio = 64;
    localparam int Taps = 3 * (Ratio - 1) + 1;
    localparam int Latency = 4;           // newest bit of an output, counted back from the edge that reads it
    localparam int MaxSamples = 32768;
    localparam int FullScale = 1 << 18;
    localparam real Vref = 0.8;
    localparam real Pi = 3.141592653589793;
    localparam int LevelOutputs = 8;
    localparam int SineOutputs = 256;
    localparam int SineBin = 11;
    localparam int ForcedOutputs = 4;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic mode = 1'b1;
    logic [2:0] trim = 3'd3;
    real vin = 0.0;
    logic bs;
    logic bit_in = 1'b0;
    logic signed [18:0] data;
    logic valid;

    real half_period = 39.0625;
    int forced = 0;                       // 1 all ones, -1 all zeros, 0 the model's bits
    real levels [4] = '{0.0, 0.25, -0.5, 0.6};

    int kernel [Taps];
    int stream [MaxSamples];
    int edges = 0;
    bit running = 1'b0;
    real output_sum = 0.0;
    int output_count = 0;
    int largest = 0;
    int smallest = 0;
    int checked = 0;
    int mismatches = 0;
    int missing = 0;
    int extra = 0;

    cupfir_model model (.clk(clk), .rst_n(rst_n), .mode(mode), .trim(trim), .vin(vin), .bs(bs));
    cupfir_sinc3 dut (.clk(clk), .rst_n(rst_n), .bs(bit_in), .data(data), .valid(valid));

    always #(half_period) clk = ~clk;

    // The bits reach the decimator half a period after the model's edge, so that the bench and the
    // decimator read the same bit whatever the model's output delay.
    always @(negedge clk)
        bit_in <= forced > 0 ? 1'b1 : forced < 0 ? 1'b0 : bs;

    // REFERENCE: DIRECT CONVOLUTION WITH THE SINC3 KERNEL
    function automatic void make_kernel();
        int box [Ratio];
        int twice [2 * Ratio - 1];
        foreach (box[i]) box[i] = 1;
        foreach (twice[i]) twice[i] = 0;
        foreach (kernel[i]) kernel[i] = 0;
        foreach (box[i])
            foreach (box[j]) twice[i + j] += box[i] * box[j];
        foreach (twice[i])
            foreach (box[j]) kernel[i + j] += twice[i] * box[j];
    endfunction

    function automatic int reference(int newest);
        int sum = 0;
        for (int j = 0; j < Taps; j++)
            if (newest - j >= 0) sum += kernel[j] * stream[newest - j];
        return sum == FullScale ? FullScale - 1 : sum;
    endfunction

    // CHECK AT EVERY EDGE
    bit due;
    logic signed [18:0] want;

    always @(posedge clk) begin
        if (running) begin
            due = edges >= Ratio && edges % Ratio == 0;
            if (due && valid === 1'b1) begin
                want = 19'(reference(edges - Latency));
                checked++;
                output_sum += real'(data) / FullScale;
                output_count++;
                if (data > largest) largest = data;
                if (data < smallest) smallest = data;
                if (data !== want) begin
                    mismatches++;
                    if (mismatches <= 5)
                        $display("mismatch: mode %0d edge %0d output %0d expected %0d", mode, edges, data, want);
                end
            end else if (due) begin
                missing++;
                if (missing <= 5) $display("missing strobe: mode %0d edge %0d", mode, edges);
            end else if (valid !== 1'b0) begin
                extra++;
                if (extra <= 5) $display("extra strobe: mode %0d edge %0d valid %b", mode, edges, valid);
            end
            stream[edges] = bit_in === 1'b1 ? 1 : bit_in === 1'b0 ? -1 : 0;
            edges++;
            if (edges == MaxSamples) $fatal(1, "record longer than the reference buffer");
        end
    end

    function automatic void report_mean(string what);
        if (output_count > 0)
            $display("mode %0d %s: mean output %.5f of full scale over %0d outputs", mode, what,
                     output_sum / output_count, output_count);
        output_sum = 0.0;
        output_count = 0;
    endfunction

    task automatic cycles(int count);
        repeat (count) @(negedge clk);
    endtask

    // ONE SPEED: LEVELS, SINE, EXTREMES
    task automatic run_mode(logic speed);
        mode = speed;
        half_period = speed ? 39.0625 : 156.25;
        @(negedge clk);
        rst_n = 1'b0;
        forced = 0;
        vin = 0.0;
        running = 1'b0;
        cycles(20);
        edges = 0;
        rst_n = 1'b1;
        running = 1'b1;

        foreach (levels[i]) begin
            vin = levels[i] * Vref;
            cycles((LevelOutputs - 4) * Ratio);
            output_sum = 0.0;
            output_count = 0;
            cycles(4 * Ratio);
            report_mean($sformatf("level %.3f", levels[i]));
        end

        for (int n = 0; n < SineOutputs * Ratio; n++) begin
            vin = 0.5 * Vref * $sin(2.0 * Pi * SineBin * n / (SineOutputs * Ratio));
            @(negedge clk);
        end
        vin = 0.0;
        report_mean("sine");

        forced = 1;
        cycles(ForcedOutputs * Ratio);
        forced = -1;
        cycles(ForcedOutputs * Ratio);
        forced = 0;
        cycles(2 * Ratio);
        running = 1'b0;
    endtask

    initial begin
        make_kernel();
        run_mode(1'b1);
        run_mode(1'b0);
        $display("outputs = %0d", checked);
        $display("output range %0d to %0d", smallest, largest);
        $display("mismatches %0d, missing strobes %0d, extra strobes %0d", mismatches, missing, extra);
        $display("failures = %0d", mismatches + missing + extra);
        $finish;
    end

endmodule
