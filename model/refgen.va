// Reference clock with a phase step

`include "disciplines.vams"
`include "constants.vams"

module refgen(VSS, REFP, REFD);
    inout VSS, REFP, REFD;
    electrical VSS, REFP, REFD;

    parameter real period = 3.2e-9;
    parameter real first = 1e-9;
    parameter real refd = 13e-12;
    parameter real step = 0.0;
    parameter integer step_at = 1000000;
    parameter real vnominal = 0.7;
    parameter real risetime = 15e-12;

    real shift, sharp;

    analog begin
        // Move every edge from step_at on, a quarter period before it while REF is low
        shift = step * 0.5 * (1 + tanh(($abstime - first - (step_at - 0.25) * period) / 20e-12));
        sharp = 2.2 / risetime * period / (2 * `M_PI);
        V(REFP, VSS) <+ vnominal * 0.5 * (1 + tanh(sharp * sin(2 * `M_PI * ($abstime - first - shift) / period)));
        V(REFD, VSS) <+ vnominal * 0.5 * (1 + tanh(sharp * sin(2 * `M_PI * ($abstime - first - refd - shift) / period)));
    end
endmodule
