// Pump and loop filter, REF-cycle phase model

`include "disciplines.vams"
`include "constants.vams"

module coldpump(VSS, VCTRL, ZERO, ERR, PW, P3, P2, P1, P0, ACQ, PRESET, CPEN, GUP, GDN, RUN);
    inout VSS, VCTRL, ZERO, ERR, PW, P3, P2, P1, P0, ACQ, PRESET, CPEN, GUP, GDN, RUN;
    electrical VSS, VCTRL, ZERO, ERR, PW, P3, P2, P1, P0, ACQ, PRESET, CPEN, GUP, GDN, RUN;

    parameter real i00 = 3e-6;
    parameter real i01 = 3e-6;
    parameter real i02 = 3e-6;
    parameter real i03 = 3e-6;
    parameter real i04 = 3e-6;
    parameter real i05 = 3e-6;
    parameter real i06 = 3e-6;
    parameter real i07 = 3e-6;
    parameter real i08 = 3e-6;
    parameter real i09 = 3e-6;
    parameter real i10 = 3e-6;
    parameter real i11 = 3e-6;
    parameter real i12 = 3e-6;
    parameter real i13 = 3e-6;
    parameter real i14 = 3e-6;
    parameter real i15 = 3e-6;
    parameter real down = 1.0;
    parameter real acquire = 0.1;
    parameter real calibrate = 0.275;
    parameter real charge0 = 0.0;
    parameter real charge1 = 0.0;
    parameter real fref = 312.5e6;
    parameter real width = 400e-12;
    parameter real limit = 3000.0;
    parameter real c1 = 250e-15;
    parameter real c2 = 25e-15;
    parameter real r1 = 150e3;
    parameter real ron = 2e3;
    parameter real vpre = 0.325;
    parameter real gpre = 1e-3;
    parameter real vnominal = 0.7;
    parameter real headroom = 0.05;

    integer code;
    real room, unit, scale, acq, enable, window, error, current, drive, preset, gcal;

    analog function real level;
        input v, vdd;
        real v, vdd;
        begin
            level = (v > 0.5 * vdd) ? 1.0 : 0.0;
        end
    endfunction

    analog function real rising;
        input x, width;
        real x, width;
        begin
            rising = 0.5 * (1 + tanh(x / width));
        end
    endfunction

    analog function real gate;
        input v, vdd;
        real v, vdd;
        begin
            gate = min(max(v / vdd, 0.0), 1.0);
        end
    endfunction

    analog begin
        // Pump current of the code
        code = 8 * level(V(P3, VSS), vnominal) + 4 * level(V(P2, VSS), vnominal)
             + 2 * level(V(P1, VSS), vnominal) + level(V(P0, VSS), vnominal);
        case (code)
            0: unit = i00;   1: unit = i01;   2: unit = i02;   3: unit = i03;
            4: unit = i04;   5: unit = i05;   6: unit = i06;   7: unit = i07;
            8: unit = i08;   9: unit = i09;   10: unit = i10;  11: unit = i11;
            12: unit = i12;  13: unit = i13;  14: unit = i14;  default: unit = i15;
        endcase

        // Charge a REF cycle in proportion to the held error, in the pump window
        // The window's area equals width, so the charge, and R1's kick in ACQ, match a pulse
        // as wide as the error.
        acq = gate(V(ACQ, VSS), vnominal);
        enable = gate(V(CPEN, VSS), vnominal) * gate(V(RUN, VSS), vnominal);
        window = gate(V(PW, VSS), vnominal);
        error = min(max(V(ERR), -limit), limit) * 1e-12;
        // The bench gives the net charge at I_cp only. ACQ scales it with the current, since the
        // pump's switches scale with I_acq.
        scale = acq * acquire + (1 - acq);
        current = ((error > 0) ? unit : down * unit) * scale;
        drive = enable * (window * current * error / width + (charge0 + charge1 * unit) * scale * fref);

        // Calibration current for whole REF periods
        gcal = calibrate * unit * (gate(V(GUP, VSS), vnominal) - gate(V(GDN, VSS), vnominal));

        // Let the pump's sources run out of headroom 50 mV from either rail
        room = (drive + gcal > 0) ? rising(vnominal - headroom - V(VCTRL, VSS), 0.01)
                                  : rising(V(VCTRL, VSS) - headroom, 0.01);
        drive = drive * room;
        gcal = gcal * room;

        // Filter, R1 shorted while ACQ is low, both plates preset
        preset = gate(V(PRESET, VSS), vnominal);
        I(VCTRL, VSS) <+ c2 * ddt(V(VCTRL, VSS)) - drive - gcal;
        I(VCTRL, ZERO) <+ V(VCTRL, ZERO) * (acq / r1 + (1 - acq) / ron);
        I(ZERO, VSS) <+ c1 * ddt(V(ZERO, VSS));
        I(VCTRL, VSS) <+ gpre * preset * (V(VCTRL, VSS) - vpre);
        I(ZERO, VSS) <+ gpre * preset * (V(ZERO, VSS) - vpre);
    end
endmodule
