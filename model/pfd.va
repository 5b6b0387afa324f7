// Phase-frequency detector, behavioural

`include "disciplines.vams"
`include "constants.vams"

module pfd(VDD, VSS, REFD, DIV, UP, UPB, DN, DNB);
    inout VDD, VSS, REFD, DIV, UP, UPB, DN, DNB;
    electrical VDD, VSS, REFD, DIV, UP, UPB, DN, DNB;

    // input slopes per ps, flip-flop states, and the reset ramp in ps
    electrical slope_ref, slope_div, up, dn, ramp;

    parameter real reset = 28e-12;
    parameter real vnominal = 0.7;
    parameter real steep = 20.0;
    parameter real strength = 12.0;
    parameter real fall = 1e-12;
    parameter real hold = 5e-12;

    real x_ref, x_div, set_ref, set_div, both, busy, clear, delay;

    analog function real positive;
        input value;
        real value;
        begin
            positive = 0.5 * (value + sqrt(value * value + 1e-30));
        end
    endfunction

    analog begin
        // Take both input slopes
        x_ref = V(REFD, VSS) / vnominal - 0.5;
        x_div = V(DIV, VSS) / vnominal - 0.5;
        I(slope_ref) <+ V(slope_ref);
        I(slope_ref) <+ -1e-12 * ddt(x_ref);
        I(slope_div) <+ V(slope_div);
        I(slope_div) <+ -1e-12 * ddt(x_div);
        set_ref = positive(0.5 * steep * V(slope_ref) / pow(cosh(steep * x_ref), 2));
        set_div = positive(0.5 * steep * V(slope_div) / pow(cosh(steep * x_div), 2));

        // Count the reset delay while both are set
        // The ramp holds until both states are well down, and each state then settles to 0 or 1
        // on its own, so neither is left part set.
        both = V(up) * V(dn);
        busy = 0.5 * (1 + tanh((V(up) + V(dn) - 0.1) / 0.02));
        delay = reset * 1e12 - 1;
        clear = 0.5 * (1 + tanh((V(ramp) - delay) / 0.3));
        I(ramp) <+ 1e-12 * ddt(V(ramp));
        I(ramp) <+ -both + (1 - busy) * V(ramp) * 0.5;

        // Set on rising edges, clear on reset
        I(up) <+ 1e-12 * ddt(V(up));
        I(up) <+ -strength * set_ref * (1 - V(up)) + clear * V(up) * 1e-12 / fall
                 - V(up) * (1 - V(up)) * (2 * V(up) - 1) * 1e-12 / hold;
        I(dn) <+ 1e-12 * ddt(V(dn));
        I(dn) <+ -strength * set_div * (1 - V(dn)) + clear * V(dn) * 1e-12 / fall
                 - V(dn) * (1 - V(dn)) * (2 * V(dn) - 1) * 1e-12 / hold;

        V(UP, VSS) <+ vnominal * V(up);
        V(UPB, VSS) <+ vnominal * (1 - V(up));
        V(DN, VSS) <+ vnominal * V(dn);
        V(DNB, VSS) <+ vnominal * (1 - V(dn));
    end
endmodule
