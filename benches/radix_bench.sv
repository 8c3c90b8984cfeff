`timescale 1ns/1ps
module radix_bench;

    localparam int STAGES = 14;
    localparam int MAX_SAMPLES = 8192;
    localparam int CODE_DELAY = 9;   // falling edges from a sample to the one where its code is read
    localparam int QUIET = 10;       // samples unchecked after a weight write, whose codes mix sets
    localparam int SEGMENT = 512;
    localparam real FULL_SCALE_V = 0.25;
    localparam real PI = 3.141592653589793;

    real period_ns, half_ns, decision_ns;

    logic        clk = 1'b1;
    logic        rst_n = 1'b0;
    real         vin = 0.0, vin_slope = 0.0;
    logic [13:0] bits;
    logic        weight_write = 1'b0;
    logic [3:0]  weight_address = '0;
    logic signed [17:0] weight_data = '0;
    logic [7:0]  code;
    logic        code_valid;

    canter_slice_model model (.clk(clk), .vin(vin), .vin_slope(vin_slope), .bits(bits));

    radix_converter converter (
        .clk(clk), .rst_n(rst_n), .bits(bits),
        .weight_write(weight_write), .weight_address(weight_address), .weight_data(weight_data),
        .code(code), .code_valid(code_valid)
    );

    // WEIGHT SETS
    localparam int NOMINAL = 0, OTHER = 1;
    int sets [0:1][0:STAGES];
    int weight [0:STAGES];

    task automatic radix_weights(input int set, input real radix, input int offset_shift);
        real total;
        total = 0.0;
        for (int k = 0; k < STAGES; k++) begin
            sets[set][k] = $rtoi($floor(65536.0 / (radix ** (STAGES - k)) + 0.5));
            total += sets[set][k];
        end
        sets[set][STAGES] = $rtoi($floor(32768.0 - total / 2.0 + 0.5)) + offset_shift;
    endtask

    task automatic use_weights(input int set);
        for (int k = 0; k <= STAGES; k++) weight[k] = sets[set][k];
    endtask

    // STIMULUS
    // The input of each sample is set on the rising edge half a period before it is taken.
    int    falls = 0;
    localparam int LEVEL = 0, SINE = 1, RAMP = 2;
    int    shape = LEVEL;
    int    shape_start = 0;
    real   level = 0.0;

    always @(posedge clk) begin : stimulus
        real t, f;
        int  index;
        index = falls - shape_start;
        t = index * period_ns * 1e-9;
        f = 13.0 / (SEGMENT * period_ns * 1e-9);
        case (shape)
            SINE: begin
                vin = 1.04 * FULL_SCALE_V * $sin(2.0 * PI * f * t);
                vin_slope = 1.04 * FULL_SCALE_V * 2.0 * PI * f * $cos(2.0 * PI * f * t);
            end
            RAMP: begin
                vin = -1.2 * FULL_SCALE_V + 2.4 * FULL_SCALE_V * index / SEGMENT;
                vin_slope = 2.4 * FULL_SCALE_V / (SEGMENT * period_ns * 1e-9);
            end
            default: begin
                vin = level;
                vin_slope = 0.0;
            end
        endcase
    end

    // REFERENCE BITS
    // Each bit is read in the middle of its valid window, a decision delay plus half a period
    // after the edge on which its stage holds.
    logic [STAGES-1:0] reference [0:MAX_SAMPLES-1];
    int failures = 0, checked = 0, quiet_until = 0;
    bit seen [0:255];

    task automatic keep_bit(input int sample, input int stage);
        logic [STAGES-1:0] word;
        if (sample < 0 || sample >= MAX_SAMPLES) return;
        word = reference[sample];
        word[STAGES - stage] = bits[STAGES - stage];
        reference[sample] = word;
    endtask

    always @(posedge clk) begin : odd_reference
        int latest;
        latest = falls - 1;
        #(decision_ns + half_ns);
        for (int stage = 1; stage < STAGES; stage += 2) keep_bit(latest - (stage - 1) / 2, stage);
    end

    always @(negedge clk) begin : even_reference
        int latest;
        latest = falls;
        check(latest - CODE_DELAY);
        falls = latest + 1;
        #(decision_ns + half_ns);
        for (int stage = 2; stage <= STAGES; stage += 2) keep_bit(latest - stage / 2, stage);
    end

    // CODE CHECK
    // Halves round up, as floor((sum + 128) / 256).
    task automatic check(input int sample);
        logic [STAGES-1:0] word;
        longint total;
        int expected;
        if (sample < 0 || code_valid !== 1'b1 || falls < quiet_until) return;
        word = reference[sample];
        total = weight[STAGES];
        for (int k = 0; k < STAGES; k++) if (word[k]) total += weight[k];
        expected = $rtoi($floor((total + 128.0) / 256.0));
        if (expected < 0) expected = 0;
        if (expected > 255) expected = 255;
        checked++;
        seen[expected] = 1'b1;
        if ($isunknown(word) || $isunknown(code) || code !== expected[7:0]) begin
            failures++;
            if (failures <= 5)
                $display("mismatch: sample %0d bits %b code %0d expected %0d", sample, word, code,
                         expected);
        end
    endtask

    // SEQUENCE
    task automatic write_weights(input int set);
        for (int k = 0; k <= STAGES; k++) begin
            @(negedge clk);
            weight_write = 1'b1;
            weight_address = 4'(k);
            weight_data = 18'(sets[set][k]);
            weight[k] = sets[set][k];
            quiet_until = falls + QUIET;
        end
        @(negedge clk);
        weight_write = 1'b0;
        quiet_until = falls + QUIET;
    endtask

    task automatic run(input int name, input int samples);
        @(posedge clk);
        shape = name;
        shape_start = falls;
        repeat (samples) @(negedge clk);
    endtask

    task automatic reset(input int cycles);
        rst_n = 1'b0;
        use_weights(NOMINAL);
        repeat (cycles) @(negedge clk);
        #(0.3 * half_ns);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
    endtask

    initial begin : main
        int distinct;
        if (!$value$plusargs("period_ns=%f", period_ns) ||
            !$value$plusargs("decision_ns=%f", decision_ns)) begin
            $display("radix_bench: +period_ns and +decision_ns are required");
            $fatal(1);
        end
        half_ns = period_ns / 2.0;
        radix_weights(NOMINAL, 1.6, 0);
        radix_weights(OTHER, 1.55, 300);
        use_weights(NOMINAL);
        fork
            forever #(half_ns) clk = ~clk;
        join_none

        reset(20);
        write_weights(NOMINAL);
        run(SINE, SEGMENT);
        run(RAMP, SEGMENT);
        write_weights(OTHER);
        run(SINE, SEGMENT);
        run(RAMP, SEGMENT);

        // reset mid-run, released between edges, brings back the nominal weights
        @(posedge clk);
        #(0.6 * half_ns);
        reset(5);
        run(SINE, SEGMENT / 2);
        repeat (CODE_DELAY + 2) @(negedge clk);

        $display("failures = %0d", failures);
        $display("codes_checked = %0d", checked);
        distinct = 0;
        for (int c = 0; c < 256; c++) distinct += seen[c];
        $display("distinct_codes = %0d", distinct);
        $finish;
    end

endmodule
