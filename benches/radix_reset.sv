`timescale 1ns/1ps
module radix_reset;

    localparam real LOW_V = -0.2;
    localparam real HIGH_V = 0.2;
    localparam int MIDDLE_CODE = 128;
    localparam int MAX_DEPTH = 40;

    real period_ns, half_ns;

    logic        clk = 1'b1;
    logic        rst_n = 1'b0;
    real         vin = 0.0, vin_slope = 0.0;
    logic [13:0] bits;
    logic        weight_write = 1'b0;
    logic signed [17:0] weight_data = '0;
    logic [7:0]  code;
    logic        code_valid;

    canter_slice_model model (.clk(clk), .vin(vin), .vin_slope(vin_slope), .bits(bits));

    radix_converter converter (
        .clk(clk), .rst_n(rst_n), .bits(bits),
        .weight_write(weight_write), .weight_address(4'd15), .weight_data(weight_data),
        .code(code), .code_valid(code_valid)
    );

    // INPUT
    // A sine between the steps keeps every stage busy. Each sample's input is set on the rising
    // edge before the falling edge that takes it.
    localparam int SINE = 0, LOW = 1, HIGH = 2;
    int falls = 0;
    int shape = SINE;

    always @(posedge clk)
        case (shape)
            LOW:  vin = LOW_V;
            HIGH: vin = HIGH_V;
            default: begin
                vin = 0.24 * $sin(2.0 * 3.141592653589793 * 0.0371 * falls);
                vin_slope = 0.24 * 2.0 * 3.141592653589793 * 0.0371 / (period_ns * 1e-9)
                            * $cos(2.0 * 3.141592653589793 * 0.0371 * falls);
            end
        endcase

    always @(negedge clk) falls++;

    // UNKNOWN OUTPUTS
    // Both outputs are looked at just after every edge from the first release on.
    bit released = 1'b0;
    int unknown = 0;

    always @(clk) begin
        #(0.1 * half_ns);
        if (released && ($isunknown(code) || $isunknown(code_valid))) unknown++;
    end

    // DEPTH
    // The input steps from low to high at one sample, and the depth is the number of rising
    // edges from that sample's falling edge to the one that loads a high code.
    task automatic measure_depth(output int depth);
        shape = LOW;
        repeat (MAX_DEPTH) @(negedge clk);
        if (code_valid !== 1'b1 || code >= MIDDLE_CODE) begin
            $display("radix_reset: no valid low code before the step (code %0d valid %b)",
                     code, code_valid);
            depth = -1;
            return;
        end
        @(negedge clk);
        shape = HIGH;
        @(negedge clk);
        depth = 0;
        while (depth < MAX_DEPTH) begin
            @(posedge clk);
            depth++;
            #(0.1 * half_ns);
            if (code_valid === 1'b1 && code >= MIDDLE_CODE) break;
        end
        if (depth >= MAX_DEPTH) begin
            $display("radix_reset: the step never reached the code");
            depth = -1;
        end
        shape = SINE;
    endtask

    initial begin : main
        int depth_before, depth_after;
        if (!$value$plusargs("period_ns=%f", period_ns)) begin
            $display("radix_reset: +period_ns is required");
            $fatal(1);
        end
        half_ns = period_ns / 2.0;
        fork
            forever #(half_ns) clk = ~clk;
        join_none

        // power-up reset, released between edges
        repeat (20) @(negedge clk);
        #(0.3 * half_ns);
        rst_n = 1'b1;
        released = 1'b1;

        // a cubic word, so that the third-order path carries a value when the reset comes
        repeat (3) @(negedge clk);
        weight_write = 1'b1;
        weight_data = 18'sd20000;
        @(negedge clk);
        weight_write = 1'b0;

        repeat (200) @(negedge clk);
        measure_depth(depth_before);

        // reset in the middle of a run, asserted and released away from the edges
        repeat (137) @(negedge clk);
        #(0.45 * half_ns);
        rst_n = 1'b0;
        repeat (5) @(posedge clk);
        #(1.3 * half_ns);
        rst_n = 1'b1;

        repeat (150) @(negedge clk);
        measure_depth(depth_after);
        repeat (20) @(negedge clk);

        $display("unknown_outputs = %0d", unknown);
        $display("depth_before_cycles = %0d", depth_before);
        $display("depth_after_cycles = %0d", depth_after);
        if (depth_before > 0 && depth_after > 0)
            $display("depth_change = %0d", depth_after - depth_before);
        $finish;
    end

endmodule
