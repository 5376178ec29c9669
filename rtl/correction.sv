`timescale 1ns / 1ps

module correction #(
    parameter int STAGES = 8
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                d1,
    input  logic [STAGES:0]     hi,
    input  logic [STAGES:0]     lo,
    output logic [STAGES+1:0]   code
);

    localparam int BITS = STAGES + 2;
    localparam int LATENCY = (STAGES + 3) / 2;
    localparam int SUM_BITS = BITS + 2;

    // alignment of each stage's digits

    // Index i holds stage i + 2. Odd stages and d1 are taken on the rising edge, even stages on the
    // falling edge, and every chain ends at the rising edge that loads the code.
    logic [STAGES:0] hi_aligned, lo_aligned;
    logic            d1_aligned;

    logic [LATENCY-1:0] d1_taps;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            d1_taps <= '0;
        else
            d1_taps <= LATENCY'({d1_taps, d1});

    assign d1_aligned = d1_taps[LATENCY-1];

    for (genvar i = 0; i <= STAGES; i++) begin : stage
        localparam int DEPTH = LATENCY - (i + 1) / 2;

        logic [DEPTH-1:0] hi_taps, lo_taps;

        if (i % 2 == 1) begin : rising
            always_ff @(posedge clk or negedge rst_n)
                if (!rst_n) begin
                    hi_taps <= '0;
                    lo_taps <= '0;
                end else begin
                    hi_taps <= DEPTH'({hi_taps, hi[i]});
                    lo_taps <= DEPTH'({lo_taps, lo[i]});
                end
        end else begin : falling
            always_ff @(negedge clk or negedge rst_n)
                if (!rst_n) begin
                    hi_taps <= '0;
                    lo_taps <= '0;
                end else begin
                    hi_taps <= DEPTH'({hi_taps, hi[i]});
                    lo_taps <= DEPTH'({lo_taps, lo[i]});
                end
        end

        assign hi_aligned[i] = hi_taps[DEPTH-1];
        assign lo_aligned[i] = lo_taps[DEPTH-1];
    end

    // weighted sum and clamp

    // A digit is hi + (hi | lo) - 1, so hi wins over lo as in the second stage's reference switches,
    // and the illegal hi=1, lo=0 reads +1. The weighted digits then add up to the hi bits and the
    // (hi | lo) bits read as binary numbers, stage 2 the most significant, less the sum of the weights.
    // The sum is arithmetic throughout, so an unknown digit makes the code unknown.
    logic        [STAGES:0]     hi_number, lo_number;
    logic signed [SUM_BITS-1:0] sum;
    logic        [BITS-1:0]     clamped;

    for (genvar i = 0; i <= STAGES; i++) begin : numbers
        assign hi_number[STAGES-i] = hi_aligned[i];
        assign lo_number[STAGES-i] = hi_aligned[i] | lo_aligned[i];
    end

    assign sum = SUM_BITS'(1 << (BITS - 2)) + (SUM_BITS'(d1_aligned) <<< (BITS - 1))
                 + SUM_BITS'(hi_number) + SUM_BITS'(lo_number) - SUM_BITS'((1 << (STAGES + 1)) - 1);

    assign clamped = sum < 0 ? '0 : sum > SUM_BITS'((1 << BITS) - 1) ? '1 : BITS'(sum);

    // output register

    // The code is held at the cleared value until the first sample taken after reset has passed
    // every stage, so that no digit from before the release reaches it.
    logic [LATENCY-1:0] filled;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            filled <= '0;
        else
            filled <= LATENCY'({filled, 1'b1});

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            code <= '0;
        else
            code <= filled[LATENCY-1] ? clamped : '0;

endmodule
