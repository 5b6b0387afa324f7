* Loop filter, model
.subckt lpf_model VDD VSS VCTRL ACQ
.func level(x) {0.5*(1+tanh((x-0.5*V(VDD,VSS))/0.02))}
C2 VCTRL VSS {25f*cscale}
R1 VCTRL middle {150k*rscale}
C1 middle VSS {250f*cscale}

* short R1 in tracking (ACQ low), 500 Ohm on
Bshort VCTRL middle I = 2m*(1-level(V(ACQ,VSS)))*(V(VCTRL,VSS)-V(middle,VSS))
.ends
