// Corner parameters of the slice model, read once from the files named by +params and +stages.
`timescale 1ns / 1ps

package model_parameters;

  localparam int COUNT = 18;

  real period_s;
  real decision_s;
  real th_gain;
  real th_tau_s;
  real th_k3_per_v2;
  real th_noise_v;
  real vi_gm_s;
  real vi_a3_a_per_v3;
  real vi_offset_a;
  real stage1_noise_a;
  real stage_gain;
  real stage_a3_per_a2;
  real stage_offset_a;
  real stage_step_a;
  real stage_threshold_a;
  real stage_memory;
  real stage_noise_a;
  real stage_limit_a;

  // Each stage's own gain, offset and threshold, the shared ones unless +stages=FILE is given.
  localparam int STAGE_COUNT = 14;
  real stage_gains[1:STAGE_COUNT];
  real stage_offsets_a[1:STAGE_COUNT];
  real stage_thresholds_a[1:STAGE_COUNT];

  int unsigned seed = 1;
  bit loaded = 0;

  function automatic string name_of(input int index);
    case (index)
      0: return "period_s";
      1: return "decision_s";
      2: return "th_gain";
      3: return "th_tau_s";
      4: return "th_k3_per_v2";
      5: return "th_noise_v";
      6: return "vi_gm_s";
      7: return "vi_a3_a_per_v3";
      8: return "vi_offset_a";
      9: return "stage1_noise_a";
      10: return "stage_gain";
      11: return "stage_a3_per_a2";
      12: return "stage_offset_a";
      13: return "stage_step_a";
      14: return "stage_threshold_a";
      15: return "stage_memory";
      16: return "stage_noise_a";
      17: return "stage_limit_a";
      default: return "";
    endcase
  endfunction

  function automatic void store(input int index, input real value);
    case (index)
      0: period_s = value;
      1: decision_s = value;
      2: th_gain = value;
      3: th_tau_s = value;
      4: th_k3_per_v2 = value;
      5: th_noise_v = value;
      6: vi_gm_s = value;
      7: vi_a3_a_per_v3 = value;
      8: vi_offset_a = value;
      9: stage1_noise_a = value;
      10: stage_gain = value;
      11: stage_a3_per_a2 = value;
      12: stage_offset_a = value;
      13: stage_step_a = value;
      14: stage_threshold_a = value;
      15: stage_memory = value;
      16: stage_noise_a = value;
      17: stage_limit_a = value;
      default: ;
    endcase
  endfunction

  // Text before the first '#'.
  function automatic string strip_comment(input string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#") return line.substr(0, i - 1);
    return line;
  endfunction

  function automatic bit is_space(input byte character);
    // Codes, not escapes, because Icarus reads "\r" as a plain r.
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic bit is_sign(input byte character);
    return character == "+" || character == "-";
  endfunction

  // Whitespace-separated fields of a line, counted from 0; "" past the last.
  function automatic string field(input string text, input int position);
    int first, last, count;
    count = 0;
    last = 0;
    while (last < text.len()) begin
      first = last;
      while (first < text.len() && is_space(text[first])) first++;
      if (first == text.len()) return "";
      last = first;
      while (last < text.len() && !is_space(text[last])) last++;
      if (count == position) return text.substr(first, last - 1);
      count++;
    end
    return "";
  endfunction

  function automatic int field_count(input string text);
    int count;
    count = 0;
    while (field(text, count) != "") count++;
    return count;
  endfunction

  // Decimal number with optional sign, fraction and exponent (no nan or inf).
  function automatic bit is_number(input string text);
    int i, digits;
    i = 0;
    digits = 0;
    if (i < text.len() && is_sign(text[i])) i++;
    while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && is_sign(text[i])) i++;
      digits = 0;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic bit is_index(input string text);
    if (text.len() == 0) return 0;
    for (int i = 0; i < text.len(); i++)
      if (!is_digit(text[i])) return 0;
    return 1;
  endfunction

  // Value of a field already checked by is_number.
  function automatic real number(input string text);
    real value;
    value = 0.0;
    void'($sscanf(text, "%f", value));
    return value;
  endfunction

  // One row a stage, in any order: the stage's index from 1 (stage 1 holds b13), then its
  // gain, offset and threshold, the last two in A.
  task automatic load_stages(input string file_name);
    string line, text, index;
    int file, stage, line_number, rows;
    real values[3];
    bit [STAGE_COUNT:1] seen;

    file = $fopen(file_name, "r");
    if (file == 0) $fatal(1, "model: cannot open stages file %s", file_name);

    // READ STAGE ROWS
    seen = '0;
    rows = 0;
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      text = strip_comment(line);
      if (field_count(text) == 0) continue;
      if (field_count(text) != 4 || !is_index(field(text, 0)) || !is_number(field(text, 1))
          || !is_number(field(text, 2)) || !is_number(field(text, 3)))
        $fatal(1, "model: %s line %0d is not 'stage gain offset_a threshold_a': %s",
               file_name, line_number, text);
      index = field(text, 0);
      stage = index.atoi();
      if (stage < 1 || stage > STAGE_COUNT)
        $fatal(1, "model: %s line %0d: stage %0d is not one of 1 to %0d", file_name, line_number,
               stage, STAGE_COUNT);
      if (seen[stage])
        $fatal(1, "model: %s line %0d: stage %0d given twice", file_name, line_number, stage);
      for (int i = 0; i < 3; i++) begin
        values[i] = number(field(text, i + 1));
        // An exponent past the range of a real reads as infinity.
        if (!(values[i] - values[i] == 0.0))
          $fatal(1, "model: %s line %0d: a value is not finite", file_name, line_number);
      end
      seen[stage] = 1;
      rows++;
      stage_gains[stage] = values[0];
      stage_offsets_a[stage] = values[1];
      stage_thresholds_a[stage] = values[2];
    end
    $fclose(file);

    if (rows != STAGE_COUNT)
      $fatal(1, "model: %s holds %0d stage rows, %0d expected", file_name, rows, STAGE_COUNT);
  endtask

  // Every module calls this at time 0; only the first call reads the file.
  task automatic load();
    string file_name, line, text, name;
    int file, index, line_number;
    real value;
    bit [COUNT-1:0] seen;

    if (loaded) return;
    if (!$value$plusargs("params=%s", file_name))
      $fatal(1, "model: no parameter file, give +params=FILE");
    if ($value$plusargs("seed=%d", seed) && seed == 0)
      $fatal(1, "model: +seed must be a positive integer");

    file = $fopen(file_name, "r");
    if (file == 0) $fatal(1, "model: cannot open parameter file %s", file_name);

    // READ NAME VALUE PAIRS
    seen = '0;
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      text = strip_comment(line);
      if (field_count(text) == 0) continue;
      name = field(text, 0);
      if (field_count(text) != 2 || !is_number(field(text, 1)))
        $fatal(1, "model: %s line %0d is not 'name value': %s", file_name, line_number, text);
      value = number(field(text, 1));
      index = -1;
      for (int i = 0; i < COUNT; i++)
        if (name == name_of(i)) index = i;
      if (index < 0)
        $fatal(1, "model: %s line %0d: unknown name %s", file_name, line_number, name);
      if (seen[index])
        $fatal(1, "model: %s line %0d: %s given twice", file_name, line_number, name);
      seen[index] = 1;
      store(index, value);
    end
    $fclose(file);

    for (int i = 0; i < COUNT; i++)
      if (!seen[i]) $fatal(1, "model: %s has no %s", file_name, name_of(i));

    // RANGES
    if (!(period_s > 0.0)) $fatal(1, "model: period_s must be positive");
    // The bench captures a bit half a period after its hold edge, so the
    // decision must land strictly inside that half period.
    if (!(decision_s > 0.0 && decision_s < period_s / 2.0))
      $fatal(1, "model: decision_s must lie between 0 and half of period_s");
    if (th_noise_v < 0.0 || stage1_noise_a < 0.0 || stage_noise_a < 0.0)
      $fatal(1, "model: noise entries must not be negative");
    if (!(stage_limit_a > 0.0)) $fatal(1, "model: stage_limit_a must be positive");

    for (int k = 1; k <= STAGE_COUNT; k++) begin
      stage_gains[k] = stage_gain;
      stage_offsets_a[k] = stage_offset_a;
      stage_thresholds_a[k] = stage_threshold_a;
    end
    if ($value$plusargs("stages=%s", file_name)) load_stages(file_name);
    loaded = 1;
  endtask

endpackage
