// Loop filter, behavioural

`include "disciplines.vams"

module lpf(VSS, VCTRL, ZERO, ACQ);
    inout VSS, VCTRL, ZERO, ACQ;
    electrical VSS, VCTRL, ZERO, ACQ;

    parameter real c1 = 250e-15;
    parameter real c2 = 25e-15;
    parameter real r1 = 150e3;
    parameter real ron = 1e3;
    parameter real vnominal = 0.7;

    real acq;

    analog begin
        acq = 0.5 * (1 + tanh(20 * (V(ACQ, VSS) / vnominal - 0.5)));
        I(VCTRL, VSS) <+ c2 * ddt(V(VCTRL, VSS));
        I(ZERO, VSS) <+ c1 * ddt(V(ZERO, VSS));

        // Short R1 while tracking (ACQ low)
        I(VCTRL, ZERO) <+ V(VCTRL, ZERO) / r1 + (1 - acq) * V(VCTRL, ZERO) / ron;
    end
endmodule
