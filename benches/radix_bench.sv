`timescale 1ns/1ps
module radix_bench;

    localparam int STAGES = 14;
    localparam int MAX_SAMPLES = 8192;
    localparam int CODE_DELAY = 12;  // falling edges from a sample to the one where its code is read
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

    // WORD SETS
    // Addresses 0 to 13 hold the weights, 14 the offset and 15 the cubic (2^-32 per code
    // squared). Reset brings back the nominal set, whose cubic is zero.
    localparam int WORDS = STAGES + 2;
    localparam int CUBIC = STAGES + 1;
    localparam int NOMINAL = 0, OTHER = 1, BENT = 2;
    int sets [0:2][0:WORDS-1];
    int weight [0:WORDS-1];

    task automatic radix_weights(input int set, input real radix, input int offset_shift, input int cubic);
        real total;
        total = 0.0;
        for (int k = 0; k < STAGES; k++) begin
            sets[set][k] = $rtoi($floor(65536.0 / (radix ** (STAGES - k)) + 0.5));
            total += sets[set][k];
        end
        sets[set][STAGES] = $rtoi($floor(32768.0 - total / 2.0 + 0.5)) + offset_shift;
        sets[set][CUBIC] = cubic;
    endtask

    task automatic use_weights(input int set);
        for (int k = 0; k < WORDS; k++) weight[k] = sets[set][k];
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
    // s + c (s - 128)^3 in 1/256 code: x = s - 128 rounded to a quarter code and held within
    // 1023 quarters, c rounded to 2^-28, c x in 2^-22, x^2 in 16 codes squared, and their product
    // in 1/256 code. The other shifts floor, and halves of the last step round up.
    function automatic int reference_code(input logic [STAGES-1:0] word);
        longint sum, quarter, cubic, slope, square, correction;
        int expected;
        sum = weight[STAGES];
        for (int k = 0; k < STAGES; k++) if (word[k]) sum += weight[k];
        quarter = (sum - 32768 + 32) >>> 6;
        if (quarter > 1023) quarter = 1023;
        if (quarter < -1023) quarter = -1023;
        cubic = (longint'(weight[CUBIC]) + 8) >>> 4;
        slope = (cubic * quarter) >>> 8;
        square = (quarter * quarter) >>> 8;
        correction = (slope * square) >>> 10;
        expected = int'((sum + correction + 128) >>> 8);
        if (expected < 0) expected = 0;
        if (expected > 255) expected = 255;
        return expected;
    endfunction

    task automatic check(input int sample);
        logic [STAGES-1:0] word;
        int expected;
        if (sample < 0 || code_valid !== 1'b1 || falls < quiet_until) return;
        word = reference[sample];
        expected = reference_code(word);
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
        for (int k = 0; k < WORDS; k++) begin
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

    // A converter whose code_valid stays low after a reset would have none of its codes checked,
    // so every reset must be followed by checked codes.
    int checked_at_reset = 0;

    task automatic reset(input int cycles);
        rst_n = 1'b0;
        use_weights(NOMINAL);
        repeat (cycles) @(negedge clk);
        #(0.3 * half_ns);
        rst_n = 1'b1;
        checked_at_reset = checked;
        repeat (4) @(negedge clk);
    endtask

    task automatic expect_codes_since_reset();
        if (checked == checked_at_reset) begin
            failures++;
            $display("no valid code was checked after the reset");
        end
    endtask

    initial begin : main
        int distinct;
        if (!$value$plusargs("period_ns=%f", period_ns) ||
            !$value$plusargs("decision_ns=%f", decision_ns)) begin
            $display("radix_bench: +period_ns and +decision_ns are required");
            $fatal(1);
        end
        half_ns = period_ns / 2.0;
        radix_weights(NOMINAL, 1.6, 0, 0);
        radix_weights(OTHER, 1.55, 300, 20000);
        radix_weights(BENT, 1.6, -150, -12000);
        use_weights(NOMINAL);
        fork
            forever #(half_ns) clk = ~clk;
        join_none

        reset(20);
        write_weights(NOMINAL);
        run(SINE, SEGMENT);
        run(RAMP, SEGMENT);
        expect_codes_since_reset();
        write_weights(OTHER);
        run(SINE, SEGMENT);
        run(RAMP, SEGMENT);
        write_weights(BENT);
        run(RAMP, SEGMENT);

        // reset mid-run, released between edges, brings back the nominal words
        @(posedge clk);
        #(0.6 * half_ns);
        reset(5);
        run(SINE, SEGMENT / 2);
        repeat (CODE_DELAY + 2) @(negedge clk);
        expect_codes_since_reset();

        $display("failures = %0d", failures);
        $display("codes_checked = %0d", checked);
        distinct = 0;
        for (int c = 0; c < 256; c++) distinct += seen[c];
        $display("distinct_codes = %0d", distinct);
        $finish;
    end

endmodule
