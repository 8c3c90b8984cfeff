// Long-record testbench: drives the model from a file of samples and writes each sample's 14 bits.
`timescale 1ns / 1ps

module record_bench;
  import model_parameters::*;

  localparam int STAGES = 14;
  localparam int WARMUP = 8;   // conversions of the first sample before the record
  localparam int LATENCY = 7;  // periods from a sample to the falling edge before stage 14's capture

  logic        clk = 1'b1;  // no edge at time 0
  real         vin, vin_slope;
  logic [13:0] bits;

  real         levels[$];
  real         slopes[$];
  logic [13:0] captured[];

  canter_slice_model dut (
      .clk(clk),
      .vin(vin),
      .vin_slope(vin_slope),
      .bits(bits)
  );

  task automatic read_input();
    string file_name, line;
    int file, line_number;

    if (!$value$plusargs("input=%s", file_name)) $fatal(1, "record_bench: give +input=FILE");
    file = $fopen(file_name, "r");
    if (file == 0) $fatal(1, "record_bench: cannot open input file %s", file_name);
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      if (field_count(line) == 0) continue;
      if (field_count(line) != 2 || !is_number(field(line, 0)) || !is_number(field(line, 1)))
        $fatal(1, "record_bench: %s line %0d is not 'volts volts_per_second': %s",
               file_name, line_number, line);
      levels.push_back(number(field(line, 0)));
      slopes.push_back(number(field(line, 1)));
    end
    $fclose(file);
    if (levels.size() == 0) $fatal(1, "record_bench: %s holds no samples", file_name);
  endtask

  task automatic write_output();
    string file_name;
    int file;
    logic [13:0] word;

    if (!$value$plusargs("output=%s", file_name)) $fatal(1, "record_bench: give +output=FILE");
    file = $fopen(file_name, "w");
    if (file == 0) $fatal(1, "record_bench: cannot write %s", file_name);
    foreach (captured[n]) begin
      word = captured[n];
      if ($isunknown(word)) $fatal(1, "record_bench: sample %0d has unknown bits", n);
      $fdisplay(file, "%b", word);
    end
    $fclose(file);
  endtask

  // Stage k's bit of sample n is captured half a period after its decision,
  // at t_n + (k+1)*T/2, which is a falling edge for odd k and a rising one for even k.
  task automatic capture(input int sample, input bit falling);
    int n;
    logic [13:0] word;
    for (int k = 1; k <= STAGES; k++) begin
      if ((k % 2 == 1) != falling) continue;
      n = falling ? sample - (k + 1) / 2 : sample - k / 2;
      if (n < 0 || n >= captured.size()) continue;
      word = captured[n];
      word[STAGES-k] = bits[STAGES-k];
      captured[n] = word;
    end
  endtask

  initial begin
    int count, index;

    load();
    read_input();
    count = levels.size();
    captured = new[count];

    // RUN
    for (int sample = -WARMUP; sample < count + LATENCY; sample++) begin
      index = sample < 0 ? 0 : (sample >= count ? count - 1 : sample);
      vin = levels[index];
      vin_slope = slopes[index];
      #(period_s * 0.5e9);
      clk = 1'b0;
      capture(sample, 1'b1);
      #(period_s * 0.5e9);
      clk = 1'b1;
      capture(sample, 1'b0);
    end

    write_output();
    $finish;
  end

endmodule
