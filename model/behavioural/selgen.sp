* Select generator, model
.subckt selgen_model VDD VSS P0 P1 P2 P3 N0 N1 N2 N3 MOUT INJ_EN SEL SELB DIV
.func level(x) {0.5*(1+tanh((x-0.5*V(VDD,VSS))/0.02))}

* launch ARM on the rising edge of P3
asample [P3 MOUT] [clock modulus] threshold
.model threshold adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
aarm modulus clock null null arm armb flop
.model flop d_dff(clk_delay=2p set_delay=2p reset_delay=2p rise_delay=1p fall_delay=1p ic=0)
aout [arm] [arm_level] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)

* open SEL while N1 is high in an armed cycle
BSEL SEL VSS V = V(VDD,VSS)*level(V(INJ_EN,VSS))*level(V(arm_level))*level(V(N1,VSS))
BSELB SELB VSS V = V(VDD,VSS)-V(SEL,VSS)

* DIV rises a flip-flop delay after N3 rises in an armed cycle
Bramp VSS ramp I = 1m*(0.5*(1-tanh((V(ramp)-200)/10))*level(V(N3,VSS))*level(V(arm_level))-0.2*V(ramp)*(1-level(V(N3,VSS))))
Cramp ramp VSS 1f
Rramp ramp VSS 1e12
BDIV DIV VSS V = V(VDD,VSS)*0.5*(1+tanh((V(ramp)-{flop_ps})/3))
.ends
