`timescale 1ns/1ps
module radix_replay;

    localparam int STAGES = 14;
    localparam int WORDS = 16;
    localparam int CODE_DELAY = 12;  // falling edges from a sample to the one where its code is read

    real period_ns, half_ns, decision_ns;

    logic        clk = 1'b1;
    logic        rst_n = 1'b0;
    logic [13:0] bits = '0;
    logic        weight_write = 1'b0;
    logic [3:0]  weight_address = '0;
    logic signed [17:0] weight_data = '0;
    logic [7:0]  code;
    logic        code_valid;

    radix_converter converter (
        .clk(clk), .rst_n(rst_n), .bits(bits),
        .weight_write(weight_write), .weight_address(weight_address), .weight_data(weight_data),
        .code(code), .code_valid(code_valid)
    );

    // FILES
    int          words [0:WORDS-1];
    logic [13:0] samples [$];

    function automatic bit blank(input string line);
        for (int i = 0; i < line.len(); i++) begin
            if (line[i] == "#") return 1'b1;
            if (line[i] != 8'd32 && line[i] != 8'd9 && line[i] != 8'd10 && line[i] != 8'd13) return 1'b0;
        end
        return 1'b1;
    endfunction

    task automatic read_words(input string name);
        int file, address, value, number;
        bit seen [0:WORDS-1];
        string line;
        file = $fopen(name, "r");
        if (file == 0) $fatal(1, "radix_replay: cannot open words file %s", name);
        number = 0;
        while ($fgets(line, file) > 0) begin
            number++;
            if (blank(line)) continue;
            if ($sscanf(line, "%d %d", address, value) != 2 || address < 0 || address >= WORDS)
                $fatal(1, "radix_replay: %s line %0d is not 'address value': %s", name, number, line);
            if (seen[address]) $fatal(1, "radix_replay: %s gives address %0d twice", name, address);
            if (value < -(1 << 17) || value >= (1 << 17))
                $fatal(1, "radix_replay: %s line %0d: %0d is not an 18-bit word", name, number, value);
            seen[address] = 1'b1;
            words[address] = value;
        end
        $fclose(file);
        for (int k = 0; k < WORDS; k++)
            if (!seen[k]) $fatal(1, "radix_replay: %s has no word at address %0d", name, k);
    endtask

    task automatic read_bits(input string name);
        int file, number;
        string line;
        logic [13:0] word;
        file = $fopen(name, "r");
        if (file == 0) $fatal(1, "radix_replay: cannot open bits file %s", name);
        number = 0;
        while ($fgets(line, file) > 0) begin
            number++;
            if (blank(line)) continue;
            for (int i = 0; i < STAGES; i++)
                if (i >= line.len() || (line[i] != "0" && line[i] != "1"))
                    $fatal(1, "radix_replay: %s line %0d is not %0d bits", name, number, STAGES);
            for (int i = STAGES; i < line.len(); i++)
                if (!blank(line.substr(i, i)))
                    $fatal(1, "radix_replay: %s line %0d is not %0d bits", name, number, STAGES);
            for (int i = 0; i < STAGES; i++) word[STAGES-1-i] = line[i] == "1";
            samples.push_back(word);
        end
        $fclose(file);
        if (samples.size() == 0) $fatal(1, "radix_replay: %s holds no samples", name);
    endtask

    // BITS AND CODES
    // Stage k holds sample n from n falling edges plus k half periods, and its bit changes a
    // decision delay later, as the slice's comparators do. A code only changes on a rising
    // edge, so it is read on the falling edge.
    function automatic logic stage_bit(input int sample, input int stage);
        logic [13:0] word;
        if (sample < 0 || sample >= samples.size()) return 1'b0;
        word = samples[sample];
        return word[STAGES - stage];
    endfunction

    task automatic stream(input string codes_name);
        int codes_file, written;
        codes_file = $fopen(codes_name, "w");
        if (codes_file == 0) $fatal(1, "radix_replay: cannot write %s", codes_name);
        written = 0;
        for (int fall = 0; fall < samples.size() + CODE_DELAY; fall++) begin
            @(negedge clk);
            if (fall >= CODE_DELAY) begin
                if (code_valid !== 1'b1 || $isunknown(code)) $fdisplay(codes_file, "-1");
                else $fdisplay(codes_file, "%0d", code);
                written++;
            end
            #(decision_ns);
            for (int stage = 2; stage <= STAGES; stage += 2)
                bits[STAGES - stage] = stage_bit(fall - stage / 2, stage);
            @(posedge clk);
            #(decision_ns);
            for (int stage = 1; stage < STAGES; stage += 2)
                bits[STAGES - stage] = stage_bit(fall - (stage - 1) / 2, stage);
        end
        $fclose(codes_file);
        $display("codes_written = %0d", written);
    endtask

    initial begin : main
        string words_name, bits_name, codes_name;
        if (!$value$plusargs("period_ns=%f", period_ns) || !$value$plusargs("decision_ns=%f", decision_ns) ||
            !$value$plusargs("words=%s", words_name) || !$value$plusargs("bits=%s", bits_name) ||
            !$value$plusargs("codes=%s", codes_name))
            $fatal(1, "radix_replay: +period_ns, +decision_ns, +words, +bits and +codes are required");
        half_ns = period_ns / 2.0;
        if (!(decision_ns > 0.0 && decision_ns < half_ns))
            $fatal(1, "radix_replay: the decision delay must lie inside half a period");
        read_words(words_name);
        read_bits(bits_name);
        fork
            forever #(half_ns) clk = ~clk;
        join_none

        // reset released between edges, then every word through the write port
        repeat (4) @(negedge clk);
        #(0.3 * half_ns);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        for (int k = 0; k < WORDS; k++) begin
            weight_write = 1'b1;
            weight_address = 4'(k);
            weight_data = 18'(words[k]);
            @(negedge clk);
        end
        weight_write = 1'b0;

        stream(codes_name);
        $finish;
    end

endmodule
