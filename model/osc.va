// Ring oscillator, phase model

`include "disciplines.vams"
`include "constants.vams"

module osc(VDD, VSS, REFP, SEL, VCTRL, P0, P1, P2, P3, N0, N1, N2, N3, CLKOUT, PF, FX);
    inout VDD, VSS, REFP, SEL, VCTRL, P0, P1, P2, P3, N0, N1, N2, N3, CLKOUT, PF, FX;
    electrical VDD, VSS, REFP, SEL, VCTRL, P0, P1, P2, P3, N0, N1, N2, N3, CLKOUT, PF, FX;

    // excess phases in cycles against f0 * t, and the REFP slope per ps
    electrical front, back, own, slope;

    parameter real f0 = 4.6875e9;
    parameter real flo = 3.0e9;
    parameter real fpreset = 4.7e9;
    parameter real fhi = 5.5e9;
    parameter real vlo = 0.20;
    parameter real vpreset = 0.325;
    parameter real vhi = 0.45;
    parameter real ks = 0.0;
    parameter real vnominal = 0.7;
    parameter real mux = 0.086;
    parameter real muxslope = 0.0;
    parameter real clkbuf = 40e-12;
    parameter real start = 0.0;
    parameter real risetime = 15e-12;
    parameter real pull = 12.0;
    parameter real steep = 20.0;
    parameter real catchup = 2e-12;
    parameter integer outputs = 1;

    real vc, frequency, fbase, slope_lo, slope_hi, stage;
    real phase, backphase, level, x, rate, pulse, lead, error, gate, window;
    real sharp, held, free, track;

    analog function real quad;
        input v, x0, x1, x2, y0, y1, y2;
        real v, x0, x1, x2, y0, y1, y2;
        begin
            quad = y0 * (v - x1) * (v - x2) / ((x0 - x1) * (x0 - x2))
                 + y1 * (v - x0) * (v - x2) / ((x1 - x0) * (x1 - x2))
                 + y2 * (v - x0) * (v - x1) / ((x2 - x0) * (x2 - x1));
        end
    endfunction

    analog function real qslope;
        input v, x0, x1, x2, y0, y1, y2;
        real v, x0, x1, x2, y0, y1, y2;
        begin
            qslope = y0 * (2 * v - x1 - x2) / ((x0 - x1) * (x0 - x2))
                   + y1 * (2 * v - x0 - x2) / ((x1 - x0) * (x1 - x2))
                   + y2 * (2 * v - x0 - x1) / ((x2 - x0) * (x2 - x1));
        end
    endfunction

    analog function real rise;
        input phi, at, sharpness;
        real phi, at, sharpness;
        begin
            rise = 0.5 * (1 + tanh(sharpness / (2 * `M_PI) * sin(2 * `M_PI * (phi - at))));
        end
    endfunction

    analog function real span;
        input phi, centre, width, sharpness;
        real phi, centre, width, sharpness;
        begin
            span = 0.5 * (1 + tanh(sharpness * (cos(2 * `M_PI * (phi - centre)) - cos(`M_PI * width))));
        end
    endfunction

    analog begin
        // Tune from the band table
        // Outside the window the curve goes on along its end slopes, so it never turns over.
        vc = V(VCTRL, VSS);
        slope_lo = qslope(vlo, vlo, vpreset, vhi, flo, fpreset, fhi);
        slope_hi = qslope(vhi, vlo, vpreset, vhi, flo, fpreset, fhi);
        if (vc < vlo)
            fbase = flo + slope_lo * (vc - vlo);
        else if (vc > vhi)
            fbase = fhi + slope_hi * (vc - vhi);
        else
            fbase = quad(vc, vlo, vpreset, vhi, flo, fpreset, fhi);
        fbase = max(fbase, 0.05 * f0);
        frequency = fbase * (1 + ks * (V(VDD, VSS) - vnominal));

        // Place the phases
        phase = f0 * $abstime + V(front) + start;
        backphase = f0 * $abstime + V(back) + start;
        stage = (0.5 - mux) / 3;
        sharp = 2.2 / (f0 * risetime);

        // Take the REFP slope
        x = V(REFP, VSS) / vnominal - 0.5;
        I(slope) <+ V(slope);
        I(slope) <+ -1e-12 * ddt(x);

        // Pull the phase onto REF while SEL is open
        // The error is read at the REFP mid crossing, from x over its slope, so the pull
        // carries no bias from the width of the edge.
        level = 0.5 * (1 + tanh(20 * (V(SEL, VSS) / vnominal - 0.5)));
        pulse = 0.5 * steep * V(slope) / pow(cosh(steep * x), 2);
        pulse = 0.5 * (pulse + sqrt(pulse * pulse + 1e-30));
        lead = x * V(slope) / (V(slope) * V(slope) + 1e-6) * 1e-12;
        error = phase - frequency * lead + mux - 0.5;

        // Land the injected edge later by muxslope times the ring's own lead over REF
        // The ring's own phase is held apart from the pull through each REFP edge, so the lead
        // that it gives stays fixed while the pull moves the phase. The lead is wrapped into
        // half a cycle either side, where it jumps only while REFP is flat and the pull is off.
        free = error + V(own) - V(front);
        free = free - floor(free + 0.5);
        rate = 1e12 * pull * level * pulse * sin(2 * `M_PI * (error + muxslope * free)) / (2 * `M_PI);
        I(front) <+ 1e-9 * ddt(V(front));
        I(front) <+ -1e-9 * ((frequency - f0) - rate);

        // Track the own phase away from REFP edges
        track = 0.5 * (1 + tanh(200 * (x * x - 0.2025)));
        I(own) <+ 1e-9 * ddt(V(own));
        I(own) <+ -1e-9 * ((frequency - f0) + track * (V(front) - V(own)) / catchup);

        // Let stage 3 follow while its outputs are flat
        window = span(phase, 0.69, 0.26, 40);
        I(back) <+ 1e-9 * ddt(V(back));
        I(back) <+ -1e-9 * ((frequency - f0) + window * (V(front) - V(back)) / catchup);

        // Drive the phases
        held = (outputs != 0) ? 1.0 : 0.0;
        V(P0, VSS) <+ vnominal * (held * rise(phase, 0, sharp) + (1 - held) * 0.5);
        V(N1, VSS) <+ vnominal * (held * rise(phase, stage, sharp) + (1 - held) * 0.5);
        V(P2, VSS) <+ vnominal * (held * rise(phase, 2 * stage, sharp) + (1 - held) * 0.5);
        V(N3, VSS) <+ vnominal * (held * rise(backphase, 3 * stage, sharp) + (1 - held) * 0.5);
        V(N0, VSS) <+ vnominal * (held * rise(phase, 0.5, sharp) + (1 - held) * 0.5);
        V(P1, VSS) <+ vnominal * (held * rise(phase, 0.5 + stage, sharp) + (1 - held) * 0.5);
        V(N2, VSS) <+ vnominal * (held * rise(phase, 0.5 + 2 * stage, sharp) + (1 - held) * 0.5);
        V(P3, VSS) <+ vnominal * (held * rise(backphase, 0.5 + 3 * stage, sharp) + (1 - held) * 0.5);
        V(CLKOUT, VSS) <+ vnominal * (held * rise(phase - frequency * clkbuf, 0.5, sharp) + (1 - held) * 0.5);

        // Export the phase for the divider
        V(PF, VSS) <+ V(front);
        V(FX, VSS) <+ 1e-9 * (frequency - f0);
    end
endmodule
