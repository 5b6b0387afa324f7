// Charge pump, behavioural

`include "disciplines.vams"

module cp(VDD, VSS, UP, DN, ACQ, PRESET, VPRE, EN, VCTRL);
    inout VDD, VSS, UP, DN, ACQ, PRESET, VPRE, EN, VCTRL;
    electrical VDD, VSS, UP, DN, ACQ, PRESET, VPRE, EN, VCTRL;

    parameter real iup = 20e-6;
    parameter real idn = 20e-6;
    parameter real iacq_up = 2.5e-6;
    parameter real iacq_dn = 2.5e-6;
    parameter real leak = 0.0;
    parameter real vnominal = 0.7;
    parameter real gpreset = 1e-3;

    real up, dn, acq, on, preset;

    analog function real level;
        input v, vnom;
        real v, vnom;
        begin
            level = 0.5 * (1 + tanh(20 * (v / vnom - 0.5)));
        end
    endfunction

    analog begin
        up = V(UP, VSS) / vnominal;
        dn = V(DN, VSS) / vnominal;
        acq = level(V(ACQ, VSS), vnominal);
        on = level(V(EN, VSS), vnominal);
        preset = level(V(PRESET, VSS), vnominal);

        // Push and pull VCTRL, with the acquisition currents while ACQ is high
        // leak is the transistor pump's net charge a REF cycle at lock times f_ref, spread over
        // the cycle, so the loop settles with DIV off REFD by as much as the transistor loop.
        I(VSS, VCTRL) <+ on * ((1 - acq) * (iup * up - idn * dn) + acq * (iacq_up * up - iacq_dn * dn));
        I(VSS, VCTRL) <+ leak;

        // Hold VCTRL at VPRE while PRESET is high
        I(VCTRL, VSS) <+ gpreset * preset * (V(VCTRL, VSS) - V(VPRE, VSS));
    end
endmodule
