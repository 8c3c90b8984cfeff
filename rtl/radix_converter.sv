// Weighted sum of the slice's 14 decisions with a third-order correction, rounded to an 8-bit code.
module radix_converter #(parameter int WEIGHT_BITS = 18) (
    input  logic                          clk,
    input  logic                          rst_n,
    input  logic [13:0]                   bits,
    input  logic                          weight_write,
    input  logic [3:0]                    weight_address,  // 0 to 13 weights, 14 offset, 15 cubic
    input  logic signed [WEIGHT_BITS-1:0] weight_data,
    output logic [7:0]                    code,
    output logic                          code_valid
);

    localparam int STAGES = 14;
    localparam int PAIRS = STAGES / 2;
    localparam int SUM_BITS = WEIGHT_BITS + 4;
    localparam int CUBIC_ADDRESS = 15;
    localparam int VALID_DELAY = 10;  // rising edges after release before the first whole sample

    // RESET SYNCHRONISER
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // WEIGHTS AND OFFSET
    // Reset reloads the nominal radix-1.6 set, so calibration must write its own weights again
    // after every reset.
    // 65536 / 1.6^s for stage s = 14 - k, then 128*256 - sum/2 (full scale is one step, 128 codes)
    function automatic logic signed [WEIGHT_BITS-1:0] nominal(input int k);
        case (k)
             0: return WEIGHT_BITS'(91);
             1: return WEIGHT_BITS'(146);
             2: return WEIGHT_BITS'(233);
             3: return WEIGHT_BITS'(373);
             4: return WEIGHT_BITS'(596);
             5: return WEIGHT_BITS'(954);
             6: return WEIGHT_BITS'(1526);
             7: return WEIGHT_BITS'(2441);
             8: return WEIGHT_BITS'(3906);
             9: return WEIGHT_BITS'(6250);
            10: return WEIGHT_BITS'(10000);
            11: return WEIGHT_BITS'(16000);
            12: return WEIGHT_BITS'(25600);
            13: return WEIGHT_BITS'(40960);
            default: return -WEIGHT_BITS'(21770);
        endcase
    endfunction

    logic signed [WEIGHT_BITS-1:0] weight [0:STAGES];
    logic signed [WEIGHT_BITS-1:0] cubic;  // 2^-32 per code squared

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            for (int k = 0; k <= STAGES; k++) weight[k] <= nominal(k);
            cubic <= '0;
        end else if (weight_write) begin
            if (weight_address == 4'(CUBIC_ADDRESS)) cubic <= weight_data;
            else                                     weight[weight_address] <= weight_data;
        end

    // CAPTURE
    // Stage k's bit is captured half a period after its decision, odd stages (b13, b11, ..., b1)
    // on the falling edge and even stages (b12, ..., b0) on the rising edge.
    logic [PAIRS-1:0] odd_fall, odd_rise, even_rise;

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) odd_fall <= '0;
        else for (int i = 0; i < PAIRS; i++) odd_fall[i] <= bits[STAGES-1-2*i];

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            odd_rise  <= '0;
            even_rise <= '0;
        end else begin
            odd_rise <= odd_fall;
            for (int i = 0; i < PAIRS; i++) even_rise[i] <= bits[STAGES-2-2*i];
        end

    // ALIGNMENT AND SUM
    // Stages 2i+1 and 2i+2 of one sample reach odd_rise[i] and even_rise[i] on the same rising
    // edge, one cycle after pair i-1. Their weights are added to the sample's partial sum as
    // they arrive, so each cycle holds one three-term addition instead of the whole sum. A code
    // in flight during a write therefore mixes the old and new words.
    logic signed [SUM_BITS-1:0] term [PAIRS];
    logic signed [SUM_BITS-1:0] partial [PAIRS-1];
    logic signed [SUM_BITS-1:0] sum, centred;

    always_comb
        for (int i = 0; i < PAIRS; i++)
            term[i] = (odd_rise[i] ? SUM_BITS'(weight[STAGES-1-2*i]) : '0)
                    + (even_rise[i] ? SUM_BITS'(weight[STAGES-2-2*i]) : '0);

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            for (int i = 0; i < PAIRS - 1; i++) partial[i] <= '0;
        end else begin
            partial[0] <= SUM_BITS'(weight[STAGES]) + term[0];
            for (int i = 1; i < PAIRS - 1; i++) partial[i] <= partial[i-1] + term[i];
        end

    assign sum = partial[PAIRS-2] + term[PAIRS-1];
    assign centred = sum - SUM_BITS'(128 * 256);

    // THIRD-ORDER TERM
    // code = s + c (s - 128)^3 with s in 1/256 code. s - 128 is rounded to a quarter code and held
    // within +-256 codes, c is rounded to 2^-28 per code squared, and the products keep what a
    // term within 0.05 code needs, for any c the fit gives. The products take two cycles and the
    // sum a third, because one product and the sum do not fit a period at the slow corner.
    localparam int CUBE_BITS = 11;    // quarter codes
    localparam int CUBE_LIMIT = (1 << (CUBE_BITS - 1)) - 1;
    localparam int CUBIC_BITS = 15;   // 2^-28 per code squared
    localparam int SLOPE_BITS = 16;   // 2^-22 per code
    localparam int SQUARE_BITS = 13;  // 16 codes squared

    logic signed [SUM_BITS-1:0]    quarter;
    logic signed [CUBE_BITS-1:0]   cube_input, cube_held;
    logic signed [SUM_BITS-1:0]    sum_held, sum_late, sum_last;
    logic signed [WEIGHT_BITS:0]   cubic_rounded;
    logic signed [CUBIC_BITS-1:0]  cubic_short;
    logic signed [CUBIC_BITS+CUBE_BITS-1:0] slope_full;
    logic signed [2*CUBE_BITS-1:0] square_full;
    logic signed [SLOPE_BITS-1:0]  slope;
    logic signed [SQUARE_BITS-1:0] square;
    logic signed [SLOPE_BITS+SQUARE_BITS-1:0] correction_full;
    logic signed [SUM_BITS-1:0]    correction, correction_held, total;
    logic signed [SUM_BITS-9:0]    rounded;

    assign quarter = (centred + SUM_BITS'(32)) >>> 6;
    assign cube_input = quarter > SUM_BITS'(CUBE_LIMIT)  ? CUBE_BITS'(CUBE_LIMIT)
                      : quarter < -SUM_BITS'(CUBE_LIMIT) ? -CUBE_BITS'(CUBE_LIMIT)
                      : CUBE_BITS'(quarter);

    assign cubic_rounded = ((WEIGHT_BITS+1)'(cubic) + (WEIGHT_BITS+1)'(8)) >>> 4;
    assign cubic_short = CUBIC_BITS'(cubic_rounded);
    assign slope_full = cubic_short * cube_held;
    assign square_full = cube_held * cube_held;
    assign correction_full = slope * square;
    assign correction = SUM_BITS'(correction_full >>> 10);
    assign total = sum_last + correction_held + SUM_BITS'(128);
    assign rounded = total[SUM_BITS-1:8];

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            sum_held        <= '0;
            cube_held       <= '0;
            sum_late        <= '0;
            square          <= '0;
            slope           <= '0;
            sum_last        <= '0;
            correction_held <= '0;
        end else begin
            sum_held        <= sum;
            cube_held       <= cube_input;
            sum_late        <= sum_held;
            square          <= SQUARE_BITS'(square_full >>> 8);
            slope           <= SLOPE_BITS'(slope_full >>> 8);
            sum_last        <= sum_late;
            correction_held <= correction;
        end

    // SATURATION AND VALID
    logic [3:0] fill;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            code       <= '0;
            code_valid <= 1'b0;
            fill       <= '0;
        end else begin
            if (rounded < 0)        code <= 8'd0;
            else if (rounded > 255) code <= 8'd255;
            else                    code <= rounded[7:0];
            if (fill != 4'(VALID_DELAY)) fill <= fill + 4'd1;
            code_valid <= fill == 4'(VALID_DELAY);
        end

endmodule
