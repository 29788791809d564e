// Sine testbench of the modulator model, writing the bitstream at every rising clock edge.
`timescale 1ns / 1fs

module cupfir_model_tb;

  logic clk, rst_n, mode, bs;
  logic [2:0] trim;
  real vin;

  cupfir_model dut (.clk(clk), .rst_n(rst_n), .mode(mode), .trim(trim), .vin(vin), .bs(bs));

  real period, duty, amplitude, frequency, phase, lead, offset;
  int  samples, signal_bin, cycles, reset_cycles, bits_file;
  string bits_name;

  // The model reads vin at each clock edge, so each edge's value is set ahead of it.
  function automatic real input_at(input real time_ns);
    return offset + amplitude * $sin(6.283185307179586 * frequency * time_ns / period + phase);
  endfunction

  initial begin
    int value;
    if (!$value$plusargs("mode=%d", value)) value = 1;
    mode = value != 0;
    if (!$value$plusargs("trim=%d", value)) value = 3;
    trim = 3'(value);
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.4;
    if (!$value$plusargs("offset=%f", offset)) offset = 0.0;
    if (!$value$plusargs("samples=%d", samples)) samples = 32768;
    if (!$value$plusargs("signal_bin=%d", signal_bin)) signal_bin = 37;
    if (!$value$plusargs("phase=%f", phase)) phase = 0.0;
    if (!$value$plusargs("duty=%f", duty)) duty = 0.5;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = samples + 300;
    if (!$value$plusargs("reset_cycles=%d", reset_cycles)) reset_cycles = 4;
    if (!$value$plusargs("bits=%s", bits_name)) bits_name = "bits.txt";
    period = mode ? 78.125 : 312.5;
    frequency = real'(signal_bin) / samples;
    lead = period / 8.0;                 // a whole count of femtoseconds in both modes
    bits_file = $fopen(bits_name, "w");
    if (bits_file == 0) $fatal(1, "cannot write %s", bits_name);

    // RESET AND CLOCK
    // Rising edges at whole periods from the first, falling edges duty later.
    clk = 0;
    rst_n = 0;
    vin = input_at(0.0);
    for (int n = 1; n <= cycles; n++) begin
      #(n * period - lead - $realtime) vin = input_at(n * period);
      #(lead) clk = 1;
      if (n == reset_cycles) #(duty * period / 2) rst_n = 1;
      #((n + duty) * period - lead - $realtime) vin = input_at((n + duty) * period);
      #(lead) clk = 0;
    end
    $fclose(bits_file);
    $finish;
  end

  always @(posedge clk) $fdisplay(bits_file, "%b", bs);

endmodule
