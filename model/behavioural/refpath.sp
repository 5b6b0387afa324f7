* Reference path, model
.subckt refpath_model VDD VSS REFIN T5 T4 T3 T2 T1 T0 REFP REFN REFD
.func level(x) {0.5*(1+tanh((x-0.5*V(VDD,VSS))/0.02))}
.func soft(x) {0.5*(1+tanh((x-0.5*V(VDD,VSS))/0.07))}

* clean edge for the mux
BREFP REFP VSS V = V(VDD,VSS)*soft(V(REFIN,VSS))
BREFN REFN VSS V = V(VDD,VSS)*(1-soft(V(REFIN,VSS)))

* trim code
Bcode code VSS V = 32*level(V(T5,VSS))+16*level(V(T4,VSS))+8*level(V(T3,VSS))
+ +4*level(V(T2,VSS))+2*level(V(T1,VSS))+level(V(T0,VSS))

* The delay line is centred on the replica flip-flop, so the mid code (100000) adds nothing.
* The ramp resets with 5 ps, because a 1 ps reset stalled the time step as REF fell.
Bramp VSS ramp I = 1m*(0.5*(1-tanh((V(ramp)-200)/10))*level(V(REFIN,VSS))-0.2*V(ramp)*(1-level(V(REFIN,VSS))))
Cramp ramp VSS 1f
Rramp ramp VSS 1e12
BREFD REFD VSS V = V(VDD,VSS)*0.5*(1+tanh((V(ramp)-{flop_ps}-{trim_lsb_ps}*(V(code)-32))/3))
.ends
