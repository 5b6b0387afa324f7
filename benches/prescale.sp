Prescaler count of a running ring phase
.include header.spice
.include cells.spice
.include circuits/ring.sp

.param bit4=0 bit3=0 bit2=0 bit1=0 bit0=0 vc=0.45
.param tref=3.2n lead=0.8n gap=1.6n gates=1 step=2p
* The run ends 51 ps before the next gate would open, off the step grid, because a stop on a
* whole number of steps collapsed the last time step at ss_125c.
.param tstop={lead+gates*(tref+gap)-51p}

* supplies, the prescaler apart
Vsupply vdd 0 {vdd}
Vcount vdd vddcount 0
Vstimulus stimulus 0 {vdd}

* control voltage, reference current and bias enable
Vcontrol vctrl 0 {vc}
Ireference vdd iref 10u
Xenable 0 stimulus 0 en INVx2_ASAP7_75t_R

* band code through kit inverters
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

* select held low and reference held still
Xsel 0 stimulus stimulus sel INVx2_ASAP7_75t_R
Xselb 0 stimulus 0 selb INVx2_ASAP7_75t_R
Xrefp 0 stimulus stimulus refp INVx2_ASAP7_75t_R
Xrefn 0 stimulus 0 refn INVx2_ASAP7_75t_R

* Each gate is one REF period long and begins after lead, the gates a gap apart.
Venable enable_source 0 PULSE(0 {vdd} {lead} 15p 15p {tref-15p} {tref+gap})
Xenable_first 0 stimulus enable_source enable_inverted INVx2_ASAP7_75t_R
Xenable_second 0 stimulus enable_inverted cnt_en INVx2_ASAP7_75t_R

* bias and ring
Xbias vdd 0 iref vctrl en vbp vbn vbpcp vbncp bias
Xring vdd 0 refp refn sel selb vbp vbn b4 b3 b2 b1 b0 p0 p1 p2 p3 n0 n1 n2 n3 ring

* load each phase as the ring bench does
.param fanout_p=9 fanout_n=8
Nload_p0p load_p0 p0 vdd vdd pmos_slvt nfin={fanout_p}
Nload_p0n load_p0 p0 0 0 nmos_slvt nfin={fanout_n}
Nload_p1p load_p1 p1 vdd vdd pmos_slvt nfin={fanout_p}
Nload_p1n load_p1 p1 0 0 nmos_slvt nfin={fanout_n}
Nload_p2p load_p2 p2 vdd vdd pmos_slvt nfin={fanout_p}
Nload_p2n load_p2 p2 0 0 nmos_slvt nfin={fanout_n}
Nload_p3p load_p3 p3 vdd vdd pmos_slvt nfin={fanout_p}
Nload_p3n load_p3 p3 0 0 nmos_slvt nfin={fanout_n}
Nload_n0p load_n0 n0 vdd vdd pmos_slvt nfin={fanout_p}
Nload_n0n load_n0 n0 0 0 nmos_slvt nfin={fanout_n}
Nload_n1p load_n1 n1 vdd vdd pmos_slvt nfin={fanout_p}
Nload_n1n load_n1 n1 0 0 nmos_slvt nfin={fanout_n}
Nload_n2p load_n2 n2 vdd vdd pmos_slvt nfin={fanout_p}
Nload_n2n load_n2 n2 0 0 nmos_slvt nfin={fanout_n}
Nload_n3p load_n3 n3 vdd vdd pmos_slvt nfin={fanout_p}
Nload_n3n load_n3 n3 0 0 nmos_slvt nfin={fanout_n}
Nipd_n3p ipd_n3 n3 vdd vdd pmos_lvt nfin=8
Nipd_n3n ipd_n3 n3 0 0 nmos_lvt nfin=8
Nipd_p3p ipd_p3 p3 vdd vdd pmos_lvt nfin=8
Nipd_p3n ipd_p3 p3 0 0 nmos_lvt nfin=8
Nclkbuf_p clkbuf_in n0 vdd vdd pmos_rvt nfin=4
Nclkbuf_n clkbuf_in n0 0 0 nmos_rvt nfin=4

* prescaler on P2, its clear tied low as in the core, its outputs loaded as the logic loads them
Xprescale vddcount 0 p2 cnt_en 0 q3 q2 q1 q0 carry prescale
Xload_q3 0 stimulus q3 load_q3 INVx2_ASAP7_75t_R
Xload_q2 0 stimulus q2 load_q2 INVx2_ASAP7_75t_R
Xload_q1 0 stimulus q1 load_q1 INVx2_ASAP7_75t_R
Xload_q0 0 stimulus q0 load_q0 INVx2_ASAP7_75t_R
Xload_carry 0 stimulus carry load_carry INVx2_ASAP7_75t_R

* kick the ring off its balanced operating point
.ic v(p0)=0 v(n0)={vdd}

* Loosen abstol and vntol, because the kit cells stall Newton at the defaults.
.options method=trap abstol=1e-10 vntol=1e-5 itl1=1000
.save v(p2) v(n2) v(cnt_en) v(q3) v(q2) v(q1) v(q0) v(carry) i(vcount)
.tran {step} {tstop} 0 {step}
.end
