// Testbench of the modulator model that plays back one input value a clock period, as a transistor run saw it.
`timescale 1ns / 1fs

module cupfir_model_inputs_tb;

  logic clk, rst_n, mode, bs;
  logic [2:0] trim;
  real vin;

  cupfir_model dut (.clk(clk), .rst_n(rst_n), .mode(mode), .trim(trim), .vin(vin), .bs(bs));

  real period, lead, inputs [$];
  int  release_cycle, bits_file, inputs_file, value;
  string bits_name, inputs_name;

  initial begin
    real sample;
    if (!$value$plusargs("mode=%d", value)) value = 1;
    mode = value != 0;
    if (!$value$plusargs("trim=%d", value)) value = 3;
    trim = value;
    if (!$value$plusargs("release=%d", release_cycle)) release_cycle = 16;
    if (!$value$plusargs("inputs=%s", inputs_name)) $fatal(1, "no +inputs file");
    if (!$value$plusargs("bits=%s", bits_name)) bits_name = "bits.txt";
    inputs_file = $fopen(inputs_name, "r");
    if (inputs_file == 0) $fatal(1, "cannot read %s", inputs_name);
    while ($fscanf(inputs_file, "%f", sample) == 1) inputs.push_back(sample);
    $fclose(inputs_file);
    if (inputs.size() <= release_cycle) $fatal(1, "%s holds no input after the release", inputs_name);
    period = mode ? 78.125 : 312.5;
    lead = period / 8.0;
    bits_file = $fopen(bits_name, "w");
    if (bits_file == 0) $fatal(1, "cannot write %s", bits_name);

    // RESET AND CLOCK
    // Cycle n's input is applied ahead of its rising edge; reset is released half a period after
    // the rising edge of the release cycle.
    clk = 0;
    rst_n = 0;
    vin = inputs[0];
    for (int n = 1; n < inputs.size(); n++) begin
      #(n * period - lead - $realtime) vin = inputs[n];
      #(lead) clk = 1;
      if (n == release_cycle) #(period / 4) rst_n = 1;
      #((n + 0.5) * period - $realtime) clk = 0;
    end
    $fclose(bits_file);
    $finish;
  end

  always @(posedge clk) $fdisplay(bits_file, "%b", bs);

endmodule
