//------------------------------------------------------------------------------
// blechop_sdm2.sv   second-order three-level sigma-delta modulator
//------------------------------------------------------------------------------

`timescale 1ns / 1ps

// Two integrators with unit feedback from the three-level quantizer, so the
// noise transfer is (1 - z^-1)^2 and the signal is delayed by one clock. The
// input is in units of the unit code. Outputs change 3 ns after the rising
// edge, as the code source of the transistor benches does.

module blechop_sdm2 #(
    parameter real LIMIT = 8.0      // integrator bound that counts as instability
) (
    input  logic clk,
    input  real  u,
    output logic up,
    output logic dn,
    output logic unstable
);

    real    first, second;
    integer code;

    initial begin
        first    = 0.0;
        second   = 0.0;
        code     = 0;
        up       = 1'b0;
        dn       = 1'b0;
        unstable = 1'b0;
    end

    always @(posedge clk) begin
        code   = (second > 0.5) ? 1 : (second < -0.5) ? -1 : 0;
        first  = first + u - code;
        second = second + first - code;
        if (first > LIMIT || first < -LIMIT || second > LIMIT || second < -LIMIT)
            unstable = 1'b1;
        up <= #3 (code == 1);
        dn <= #3 (code == -1);
    end

endmodule
