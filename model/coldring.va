// Ring, prescaler and detectors, REF-cycle phase model

`include "disciplines.vams"
`include "constants.vams"

module coldring(VSS, B4, B3, B2, B1, B0, S2, S1, S0, T5, T4, T3, T2, T1, T0,
                D4, D3, D2, D1, D0, VCTRL, BIASEN, FORCE, CNT, INJ, SAMP, RST,
                ERR, EARLY, SLIP, Q3, Q2, Q1, Q0, CARRY, RUN, JIT);
    inout VSS, B4, B3, B2, B1, B0, S2, S1, S0, T5, T4, T3, T2, T1, T0,
          D4, D3, D2, D1, D0, VCTRL, BIASEN, FORCE, CNT, INJ, SAMP, RST,
          ERR, EARLY, SLIP, Q3, Q2, Q1, Q0, CARRY, RUN, JIT;
    electrical VSS, B4, B3, B2, B1, B0, S2, S1, S0, T5, T4, T3, T2, T1, T0,
               D4, D3, D2, D1, D0, VCTRL, BIASEN, FORCE, CNT, INJ, SAMP, RST,
               ERR, EARLY, SLIP, Q3, Q2, Q1, Q0, CARRY, RUN, JIT;

    // tau: the ring's own edge after the REF edge (ps); err, early and slip are held
    // at each REF edge; count is in ring cycles; bias and free are the start-up states
    electrical tau, err, early, slip, count, bias, free;

    parameter real lo00 = 2e9;
    parameter real pr00 = 3e9;
    parameter real hi00 = 4e9;
    parameter real lo01 = 2e9;
    parameter real pr01 = 3e9;
    parameter real hi01 = 4e9;
    parameter real lo02 = 2e9;
    parameter real pr02 = 3e9;
    parameter real hi02 = 4e9;
    parameter real lo03 = 2e9;
    parameter real pr03 = 3e9;
    parameter real hi03 = 4e9;
    parameter real lo04 = 2e9;
    parameter real pr04 = 3e9;
    parameter real hi04 = 4e9;
    parameter real lo05 = 2e9;
    parameter real pr05 = 3e9;
    parameter real hi05 = 4e9;
    parameter real lo06 = 2e9;
    parameter real pr06 = 3e9;
    parameter real hi06 = 4e9;
    parameter real lo07 = 2e9;
    parameter real pr07 = 3e9;
    parameter real hi07 = 4e9;
    parameter real lo08 = 2e9;
    parameter real pr08 = 3e9;
    parameter real hi08 = 4e9;
    parameter real lo09 = 2e9;
    parameter real pr09 = 3e9;
    parameter real hi09 = 4e9;
    parameter real lo10 = 2e9;
    parameter real pr10 = 3e9;
    parameter real hi10 = 4e9;
    parameter real lo11 = 2e9;
    parameter real pr11 = 3e9;
    parameter real hi11 = 4e9;
    parameter real lo12 = 2e9;
    parameter real pr12 = 3e9;
    parameter real hi12 = 4e9;
    parameter real lo13 = 2e9;
    parameter real pr13 = 3e9;
    parameter real hi13 = 4e9;
    parameter real lo14 = 2e9;
    parameter real pr14 = 3e9;
    parameter real hi14 = 4e9;
    parameter real lo15 = 2e9;
    parameter real pr15 = 3e9;
    parameter real hi15 = 4e9;
    parameter real lo16 = 2e9;
    parameter real pr16 = 3e9;
    parameter real hi16 = 4e9;
    parameter real lo17 = 2e9;
    parameter real pr17 = 3e9;
    parameter real hi17 = 4e9;
    parameter real lo18 = 2e9;
    parameter real pr18 = 3e9;
    parameter real hi18 = 4e9;
    parameter real lo19 = 2e9;
    parameter real pr19 = 3e9;
    parameter real hi19 = 4e9;
    parameter real lo20 = 2e9;
    parameter real pr20 = 3e9;
    parameter real hi20 = 4e9;
    parameter real lo21 = 2e9;
    parameter real pr21 = 3e9;
    parameter real hi21 = 4e9;
    parameter real lo22 = 2e9;
    parameter real pr22 = 3e9;
    parameter real hi22 = 4e9;
    parameter real lo23 = 2e9;
    parameter real pr23 = 3e9;
    parameter real hi23 = 4e9;
    parameter real lo24 = 2e9;
    parameter real pr24 = 3e9;
    parameter real hi24 = 4e9;
    parameter real lo25 = 2e9;
    parameter real pr25 = 3e9;
    parameter real hi25 = 4e9;
    parameter real lo26 = 2e9;
    parameter real pr26 = 3e9;
    parameter real hi26 = 4e9;
    parameter real lo27 = 2e9;
    parameter real pr27 = 3e9;
    parameter real hi27 = 4e9;
    parameter real lo28 = 2e9;
    parameter real pr28 = 3e9;
    parameter real hi28 = 4e9;
    parameter real lo29 = 2e9;
    parameter real pr29 = 3e9;
    parameter real hi29 = 4e9;
    parameter real lo30 = 2e9;
    parameter real pr30 = 3e9;
    parameter real hi30 = 4e9;
    parameter real lo31 = 2e9;
    parameter real pr31 = 3e9;
    parameter real hi31 = 4e9;
    parameter real vlo = 0.200;
    parameter real vpr = 0.325;
    parameter real vhi = 0.450;
    parameter real fref = 312.5e6;
    parameter real vnominal = 0.7;
    parameter real mux = 0.1;
    parameter real muxskew = 0.0;
    parameter real muxref = 0.0;
    parameter real divflop = 30.0;
    parameter real refd = 31.5;
    parameter real trimlo = -38.0;
    parameter real trimhi = 36.5;
    parameter real sdlybase = 5.8;
    parameter real sdlylsb = 1.2;
    parameter real windowpos = 19.0;
    parameter real windowneg = 19.0;
    parameter real biastau = 20e-9;
    parameter real cap = 1e-15;
    parameter real track = 2e-12;
    parameter real sharp = 0.05;
    parameter real sharpness = 4.0;

    integer band, nsel, trim, sdly;
    real flo, fpr, fhi, vc, slope_lo, slope_hi, frequency, period, n, limit;
    real bias_ok, running, forced, sample, reset, inject, inside, shift, skew;
    real error, stage0, sampler, early_now, slip_now, rate, clamp;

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

    analog function real level;
        input v, vdd;
        real v, vdd;
        begin
            level = (v > 0.5 * vdd) ? 1.0 : 0.0;
        end
    endfunction

    analog function real gate;
        input v, vdd;
        real v, vdd;
        begin
            gate = min(max(v / vdd, 0.0), 1.0);
        end
    endfunction

    analog function real rising;
        input x, width;
        real x, width;
        begin
            rising = 0.5 * (1 + tanh(x / width));
        end
    endfunction

    analog begin
        // Read the codes
        band = 16 * level(V(B4, VSS), vnominal) + 8 * level(V(B3, VSS), vnominal)
             + 4 * level(V(B2, VSS), vnominal) + 2 * level(V(B1, VSS), vnominal) + level(V(B0, VSS), vnominal);
        nsel = 4 * level(V(S2, VSS), vnominal) + 2 * level(V(S1, VSS), vnominal) + level(V(S0, VSS), vnominal);
        trim = 32 * level(V(T5, VSS), vnominal) + 16 * level(V(T4, VSS), vnominal) + 8 * level(V(T3, VSS), vnominal)
             + 4 * level(V(T2, VSS), vnominal) + 2 * level(V(T1, VSS), vnominal) + level(V(T0, VSS), vnominal);
        sdly = 16 * level(V(D4, VSS), vnominal) + 8 * level(V(D3, VSS), vnominal)
             + 4 * level(V(D2, VSS), vnominal) + 2 * level(V(D1, VSS), vnominal) + level(V(D0, VSS), vnominal);
        n = 8 + nsel;

        // Tune from the band table
        case (band)
            0: begin flo = lo00; fpr = pr00; fhi = hi00; end
            1: begin flo = lo01; fpr = pr01; fhi = hi01; end
            2: begin flo = lo02; fpr = pr02; fhi = hi02; end
            3: begin flo = lo03; fpr = pr03; fhi = hi03; end
            4: begin flo = lo04; fpr = pr04; fhi = hi04; end
            5: begin flo = lo05; fpr = pr05; fhi = hi05; end
            6: begin flo = lo06; fpr = pr06; fhi = hi06; end
            7: begin flo = lo07; fpr = pr07; fhi = hi07; end
            8: begin flo = lo08; fpr = pr08; fhi = hi08; end
            9: begin flo = lo09; fpr = pr09; fhi = hi09; end
            10: begin flo = lo10; fpr = pr10; fhi = hi10; end
            11: begin flo = lo11; fpr = pr11; fhi = hi11; end
            12: begin flo = lo12; fpr = pr12; fhi = hi12; end
            13: begin flo = lo13; fpr = pr13; fhi = hi13; end
            14: begin flo = lo14; fpr = pr14; fhi = hi14; end
            15: begin flo = lo15; fpr = pr15; fhi = hi15; end
            16: begin flo = lo16; fpr = pr16; fhi = hi16; end
            17: begin flo = lo17; fpr = pr17; fhi = hi17; end
            18: begin flo = lo18; fpr = pr18; fhi = hi18; end
            19: begin flo = lo19; fpr = pr19; fhi = hi19; end
            20: begin flo = lo20; fpr = pr20; fhi = hi20; end
            21: begin flo = lo21; fpr = pr21; fhi = hi21; end
            22: begin flo = lo22; fpr = pr22; fhi = hi22; end
            23: begin flo = lo23; fpr = pr23; fhi = hi23; end
            24: begin flo = lo24; fpr = pr24; fhi = hi24; end
            25: begin flo = lo25; fpr = pr25; fhi = hi25; end
            26: begin flo = lo26; fpr = pr26; fhi = hi26; end
            27: begin flo = lo27; fpr = pr27; fhi = hi27; end
            28: begin flo = lo28; fpr = pr28; fhi = hi28; end
            29: begin flo = lo29; fpr = pr29; fhi = hi29; end
            30: begin flo = lo30; fpr = pr30; fhi = hi30; end
            31: begin flo = lo31; fpr = pr31; fhi = hi31; end
            default: begin flo = lo00; fpr = pr00; fhi = hi00; end
        endcase
        vc = V(VCTRL, VSS);
        slope_lo = qslope(vlo, vlo, vpr, vhi, flo, fpr, fhi);
        slope_hi = qslope(vhi, vlo, vpr, vhi, flo, fpr, fhi);
        if (vc < vlo)
            frequency = flo + slope_lo * (vc - vlo);
        else if (vc > vhi)
            frequency = fhi + slope_hi * (vc - vhi);
        else
            frequency = quad(vc, vlo, vpr, vhi, flo, fpr, fhi);
        frequency = max(frequency, 0.2 * flo);
        period = 1e12 / frequency;

        // Settle the bias, then hold the ring latched until FORCE has run with the bias up
        I(bias) <+ cap * ddt(V(bias));
        I(bias) <+ cap * (V(bias) - gate(V(BIASEN, VSS), vnominal)) / biastau;
        bias_ok = rising(V(bias) - 0.95, 0.005);
        forced = gate(V(FORCE, VSS), vnominal) * bias_ok;
        I(free) <+ cap * ddt(V(free));
        I(free) <+ -cap * (forced * (1 - V(free)) - (1 - bias_ok) * V(free)) / 1e-9;
        running = bias_ok * (1 - forced) * rising(V(free) - 0.5, 0.01);
        V(RUN, VSS) <+ vnominal * running;

        // Own edge of the ring against REF
        // The PFD cannot see more than a REF period of error, so tau is held inside it, which
        // gives the detector's frequency pull while the ring is far off.
        sample = gate(V(SAMP, VSS), vnominal);
        reset = gate(V(RST, VSS), vnominal);
        inside = rising(0.25 * period - abs(V(tau)), 0.5);
        inject = gate(V(INJ, VSS), vnominal) * inside * running;
        limit = 0.95e12 / fref;
        clamp = max(V(tau) - limit, 0.0) - max(-limit - V(tau), 0.0);
        rate = 1e12 * (n * fref / frequency - 1) * running;
        I(tau) <+ cap * ddt(V(tau));
        I(tau) <+ -cap * rate;
        I(tau) <+ cap * (reset * inject + forced) * V(tau) / track;
        I(tau) <+ cap * clamp / 10e-12;

        // Detectors at the REF edge
        // TRIM moves REFD along the delay line's measured range about its middle code.
        shift = (trim < 32) ? trimlo * (32 - trim) / 32.0 : trimhi * (trim - 32) / 31.0;
        error = V(tau) + divflop - refd - shift;
        skew = (muxref > 0) ? muxref : mux * period;
        sampler = sdlybase + sdlylsb * sdly;
        // JIT carries the REF and free-running ring jitter of an own-edge decision (ps), a new
        // draw each REF cycle; an injected edge moves with the sampler's clock.
        stage0 = inject * skew + (1 - inject) * (V(tau) + skew + muxskew + V(JIT, VSS));
        early_now = running * rising(stage0 - sampler, sharp);
        slip_now = running * (rising(error - windowpos, sharp) + rising(-error - windowneg, sharp));

        I(err) <+ cap * ddt(V(err));
        I(err) <+ cap * sample * (V(err) - error) / track;
        I(early) <+ cap * ddt(V(early));
        I(early) <+ cap * sample * (V(early) - early_now) / track;
        I(slip) <+ cap * ddt(V(slip));
        I(slip) <+ cap * sample * (V(slip) - slip_now) / track;
        V(ERR, VSS) <+ V(err);
        V(EARLY, VSS) <+ vnominal * V(early);
        V(SLIP, VSS) <+ vnominal * V(slip);

        // Prescaler, one count a ring cycle while CNT_EN
        // Every bit is the sign of a sine of the count, so all bits change at the same count and
        // the word read while stopped is always whole. CARRY rises as Q wraps to zero.
        I(count) <+ cap * ddt(V(count));
        I(count) <+ -cap * frequency * running * gate(V(CNT, VSS), vnominal);
        V(Q0, VSS) <+ vnominal * rising(-sin(`M_PI * (V(count) + 0.5)), 1 / sharpness);
        V(Q1, VSS) <+ vnominal * rising(-sin(`M_PI * (V(count) + 0.5) / 2), 1 / sharpness);
        V(Q2, VSS) <+ vnominal * rising(-sin(`M_PI * (V(count) + 0.5) / 4), 1 / sharpness);
        V(Q3, VSS) <+ vnominal * rising(-sin(`M_PI * (V(count) + 0.5) / 8), 1 / sharpness);
        V(CARRY, VSS) <+ vnominal * rising(sin(`M_PI * (V(count) + 0.5) / 8), 1 / sharpness);
    end
endmodule
