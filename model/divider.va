// Divider and select, phase model

`include "disciplines.vams"
`include "constants.vams"

module divider(VDD, VSS, PF, FX, INJ_EN, SEL, SELB, DIV);
    inout VDD, VSS, PF, FX, INJ_EN, SEL, SELB, DIV;
    electrical VDD, VSS, PF, FX, INJ_EN, SEL, SELB, DIV;

    // the divider's own copy of the stage 3 phase, excess cycles
    electrical tap;

    parameter integer n = 15;
    parameter real f0 = 4.6875e9;
    parameter real start = 0.0;
    parameter real mux = 0.086;
    parameter real flop = 28e-12;
    parameter real gate = 4.8e-12;
    parameter real vnominal = 0.7;
    parameter real risetime = 15e-12;
    parameter real catchup = 2e-12;

    real phase, tapphase, stage, sharp, window, armed, open, enable, width;

    analog function real span;
        input phi, centre, width, sharpness;
        real phi, centre, width, sharpness;
        begin
            span = 0.5 * (1 + tanh(sharpness * (cos(2 * `M_PI * (phi - centre)) - cos(`M_PI * width))));
        end
    endfunction

    analog begin
        phase = f0 * $abstime + V(PF, VSS) + start;
        tapphase = f0 * $abstime + V(tap) + start;
        stage = (0.5 - mux) / 3;
        sharp = 2.2 / (f0 * risetime);

        // Copy the stage 3 phase once the replaced edge has passed
        // DIV is timed from this copy, so it sees the ring's own N3 edge and not the injected one.
        window = span(phase, 0.95, 0.5, 20);
        I(tap) <+ 1e-9 * ddt(V(tap));
        I(tap) <+ -1e-9 * (1e9 * V(FX, VSS) + window * (V(PF, VSS) - V(tap)) / catchup);

        // Arm one ring cycle in N
        // The window runs from -0.2 to 0.95 of the replaced cycle, where N1 is low at both ends.
        width = 1.15 / n;
        armed = 0.5 * (1 + tanh(2.2 / (0.05 * 2 * `M_PI / n * sin(`M_PI * width))
                * (cos(2 * `M_PI * (phase - 0.375) / n) - cos(`M_PI * width))));

        // Open SEL while N1 is high in the armed cycle
        enable = 0.5 * (1 + tanh(20 * (V(INJ_EN, VSS) / vnominal - 0.5)));
        open = span(phase - f0 * gate, stage + 0.25, 0.5, sharp / (2 * `M_PI));
        V(SEL, VSS) <+ vnominal * enable * armed * open;
        V(SELB, VSS) <+ vnominal * (1 - enable * armed * open);

        // Raise DIV a flip-flop delay after the armed cycle's N3 edge
        V(DIV, VSS) <+ vnominal * 0.5 * (1 + tanh(sharp * n / (2 * `M_PI)
                       * sin(2 * `M_PI * (tapphase - 3 * stage - f0 * flop) / n)));
    end
endmodule
