Start-up from power-up and from the latched ring with FORCE
.include header.spice
.include cells.spice
.include circuits/ring.sp
.include circuits/divider.sp

* run timing
.param ref_delay=0.5n ramp=2n force_at=6.1n hold_cycles=2 after_cycles=2.5 step=2p
.param release_at={force_at+hold_cycles/fref_hz} stop_time={release_at+after_cycles/fref_hz}
.param iref_start=5u control=0.325 bit4=0 bit3=0 bit2=0 bit1=1 bit0=0
.param latch=1 latch_until=1.3n supply_start={vdd} supply_ramp=1p

* supplies, the IP apart from the stimuli, both ramped from supply_start at power-up
Vsupply vdd 0 PWL(0 {supply_start} {supply_ramp} {vdd})
Vstimulus stimulus 0 PWL(0 {supply_start} {supply_ramp} {vdd})

* reference clock through two kit inverters
Vref ref_source 0 PULSE(0 {vdd} {ref_delay} 15p 15p {0.5/fref_hz-15p} {1/fref_hz})
Xreffirst 0 stimulus ref_source ref_inverted INVx2_ASAP7_75t_R
Xrefsecond 0 stimulus ref_inverted refin INVx2_ASAP7_75t_R

* bias current ramps up with the enable high
* The ramp starts from half the current, with the bias at that operating point (startup.py adds
* it as an initial condition), because from zero the starved stages drift off the latched
* levels before the bias is up.
Ireference vdd iref PWL(0 {iref_start} {ramp} 10u)
Xenable 0 stimulus 0 en INVx2_ASAP7_75t_R
* V_c held at the preset level, as the pump holds it before the band search
* It reaches the bias through 200 Ohm, because the run with FORCE held 17 REF cycles stopped at
* 22.9 ns (tt_25c) with the time step collapsed on the ideal source's branch current.
Vcontrol vctrl_source 0 {control}
Rcontrol vctrl_source vctrl 200

* codes through kit inverters: mid TRIM, N = 15, band from bit4..bit0, no injection, no skip
Xt5 0 stimulus 0 t5 INVx2_ASAP7_75t_R
Xt4 0 stimulus stimulus t4 INVx2_ASAP7_75t_R
Xt3 0 stimulus stimulus t3 INVx2_ASAP7_75t_R
Xt2 0 stimulus stimulus t2 INVx2_ASAP7_75t_R
Xt1 0 stimulus stimulus t1 INVx2_ASAP7_75t_R
Xt0 0 stimulus stimulus t0 INVx2_ASAP7_75t_R
Vb4 b4_in 0 {(1-bit4)*vdd}
Vb3 b3_in 0 {(1-bit3)*vdd}
Vb2 b2_in 0 {(1-bit2)*vdd}
Vb1 b1_in 0 {(1-bit1)*vdd}
Vb0 b0_in 0 {(1-bit0)*vdd}
Xb4 0 stimulus b4_in b4 INVx2_ASAP7_75t_R
Xb3 0 stimulus b3_in b3 INVx2_ASAP7_75t_R
Xb2 0 stimulus b2_in b2 INVx2_ASAP7_75t_R
Xb1 0 stimulus b1_in b1 INVx2_ASAP7_75t_R
Xb0 0 stimulus b0_in b0 INVx2_ASAP7_75t_R
Xnsel2 0 stimulus 0 nsel2 INVx2_ASAP7_75t_R
Xnsel1 0 stimulus 0 nsel1 INVx2_ASAP7_75t_R
Xnsel0 0 stimulus 0 nsel0 INVx2_ASAP7_75t_R
Xinjen 0 stimulus stimulus injen INVx2_ASAP7_75t_R
Xskip 0 stimulus stimulus skip INVx2_ASAP7_75t_R

* FORCE from force_at to release_at
Vforce force_source 0 PWL(0 {vdd} {force_at} {vdd} {force_at+15p} 0 {release_at} 0
+ {release_at+15p} {vdd})
Xforce 0 stimulus force_source force INVx2_ASAP7_75t_R

* latched ring, held by switches to the rails until latch_until
* Both outputs of every stage are held at the level that the main inverters keep in the latched
* state, so every inner node settles there before the switches open and the ring holds the state
* by itself.
.model latchswitch sw(vt={vdd/2} vh=0 ron=100 roff=1e12)
Vlatch latch_control 0 PWL(0 {latch*vdd} {latch_until} {latch*vdd} {latch_until+20p} 0)
Sp0 p0 0 latch_control 0 latchswitch
Sn0 n0 0 latch_control 0 latchswitch
Sp1 p1 vdd latch_control 0 latchswitch
Sn1 n1 vdd latch_control 0 latchswitch
Sp2 p2 0 latch_control 0 latchswitch
Sn2 n2 0 latch_control 0 latchswitch
Sp3 p3 vdd latch_control 0 latchswitch
Sn3 n3 vdd latch_control 0 latchswitch

* reference path, bias, ring, divider and select generator
Xrefpath vdd 0 refin t5 t4 t3 t2 t1 t0 refp refn refd refpath
Xbias vdd 0 iref vctrl en vbp vbn vbpcp vbncp bias
Xring vdd 0 refp refn sel selb vbp vbn b4 b3 b2 b1 b0 p0 p1 p2 p3 n0 n1 n2 n3 ring
Xdivider vdd 0 p2 n2 nsel2 nsel1 nsel0 mout divider
Xselgen vdd 0 p0 p1 p2 p3 n0 n1 n2 n3 mout injen skip force sel selb div selgen

* next stages: detector on REFD and DIV, clock buffer on N0
Xpfd vdd 0 refd div up upb dn dnb pfd
Xclkbuf vdd 0 n0 clkout clkbuf
Xclkload 0 stimulus clkout clkout_load INVx2_ASAP7_75t_R

* Loosen abstol and vntol, because the kit cells stall Newton at the defaults.
* Start from zero (uic), because the divider's dynamic nodes leave no operating point.
.options method=trap abstol=1e-10 vntol=1e-5
.save v(p0) v(n0) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(sel) v(selb) v(force) v(refp) v(vbn)
+ v(div) v(injen) v(xselgen.busy)
.tran {step} {stop_time} 0 {step} uic
.end
