`timescale 1ns / 1ps

// one input vector and one output vector, as d_cosim takes them: pins is
// {clk, rst_n, d1, hi2, lo2, hi3, lo3, ..., hi10, lo10}, its first bit the most significant
module correction_cosim #(
    parameter int STAGES = 8
) (
    input  logic [2*STAGES+4:0] pins,
    output logic [STAGES+1:0]   code
);

    logic [STAGES:0] hi, lo;

    for (genvar i = 0; i <= STAGES; i++) begin : stage
        assign hi[i] = pins[2 * (STAGES - i) + 1];
        assign lo[i] = pins[2 * (STAGES - i)];
    end

    correction #(.STAGES(STAGES)) logic_core (
        .clk   (pins[2*STAGES+4]),
        .rst_n (pins[2*STAGES+3]),
        .d1    (pins[2*STAGES+2]),
        .hi,
        .lo,
        .code
    );

endmodule
