* Ring, phase model
.subckt ring_model VDD VSS REFP REFN SEL SELB VBP VBN B4 B3 B2 B1 B0 P0 P1 P2 P3 N0 N1 N2 N3
.func level(x) {0.5*(1+tanh((x-0.5*V(VDD,VSS))/0.01))}
.func edge(phase, at) {0.5*(1+tanh({ring_sharpness}*sin(6.283185307179586*(phase-at))))}

* frequency in GHz from the control voltage on VBN
Bfrequency frequency VSS V = {ring_f0*1e-9}*(1+{ring_kf}*(V(VBN,VSS)-{ring_vc0}))

* integrate phase in cycles on 1 pF
Bphase VSS phase I = 1m*V(frequency)*(time > 0)
Cphase phase VSS 1p
Rphase phase VSS 1e12

* Stages 0 to 2 take the REF edge's phase while SEL is high. Integrating the frequency between
* the REF edge and the ring's own N3 edge moves their phase without a jump, and stage 3 keeps the
* natural edge that the divider and the DIV flip-flop see.
Bhead VSS head I = 1m*V(frequency)*(level(V(REFP,VSS))-V(natural))*level(V(SEL,VSS))
Chead head VSS 1p
Rhead head VSS 1e12

* move stage 3 onto the new phase while its outputs are flat
Btail VSS tail I = 0.5*(V(head)-V(tail))*(1-edge(V(front),0.125))*edge(V(front),0.25)
Ctail tail VSS 1p
Rtail tail VSS 1e12

* stage phases
Bfront front VSS V = V(phase)+V(head)+{ring_start}
Bback back VSS V = V(phase)+V(tail)+{ring_start}
Bnatural natural VSS V = edge(V(back),0.375)

* outputs
BP0 P0 VSS V = V(VDD,VSS)*edge(V(front),0)
BN1 N1 VSS V = V(VDD,VSS)*edge(V(front),0.125)
BP2 P2 VSS V = V(VDD,VSS)*edge(V(front),0.25)
BN0 N0 VSS V = V(VDD,VSS)*edge(V(front),0.5)
BP1 P1 VSS V = V(VDD,VSS)*edge(V(front),0.625)
BN2 N2 VSS V = V(VDD,VSS)*edge(V(front),0.75)
BN3 N3 VSS V = V(VDD,VSS)*edge(V(back),0.375)
BP3 P3 VSS V = V(VDD,VSS)*edge(V(back),0.875)
.ends
