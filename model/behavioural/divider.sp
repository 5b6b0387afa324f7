* Divider, counter model
.subckt divider_model VDD VSS CKP CKN NSEL2 NSEL1 NSEL0 MOUT

* sample the clock and the ratio
asample [CKP NSEL2 NSEL1 NSEL0] [clock s2 s1 s0] threshold
.model threshold adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)

* count down from N - 1 = 7 + NSEL and reload at zero
acount0 next0 clock null null c0 c0b flop
acount1 next1 clock null null c1 c1b flop
acount2 next2 clock null null c2 c2b flop
acount3 next3 clock null null c3 c3b flop
.model flop d_dff(clk_delay=2p set_delay=2p reset_delay=2p rise_delay=1p fall_delay=1p ic=0)

* decrement
aborrow1 [c1 c0] b1 nor
aborrow2 [c2 c1 c0] b2 nor
adown1 [c1 c0] d1 xnor
adown2 [c2 b1] d2 xor
adown3 [c3 b2] d3 xor

* reload value
areload0 s0 r0 not
areload1 [s1 s0] r1 xnor
anone [s1 s0] z10 nor
areload2 [s2 z10] r2 xor
areload3 [s2 s1 s0] r3 or

* choose reload at zero, else the decrement
azero [c3 c2 c1 c0] zero nor
abusy zero busy not
aload0 [zero r0] k0 and
aload1 [zero r1] k1 and
aload2 [zero r2] k2 and
aload3 [zero r3] k3 and
akeep0 [busy c0b] m0 and
akeep1 [busy d1] m1 and
akeep2 [busy d2] m2 and
akeep3 [busy d3] m3 and
anext0 [k0 m0] next0 or
anext1 [k1 m1] next1 or
anext2 [k2 m2] next2 or
anext3 [k3 m3] next3 or

.model not d_inverter(rise_delay=1p fall_delay=1p)
.model and d_and(rise_delay=1p fall_delay=1p)
.model or d_or(rise_delay=1p fall_delay=1p)
.model nor d_nor(rise_delay=1p fall_delay=1p)
.model xor d_xor(rise_delay=1p fall_delay=1p)
.model xnor d_xnor(rise_delay=1p fall_delay=1p)

* drive MOUT
aout [zero] [MOUT] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.ends
