Ring impulse sensitivity at the lock point
.include header.spice
.include cells.spice
.include circuits/ring.sp
.include kicks.spice

.param bit4=0 bit3=0 bit2=0 bit1=0 bit0=0
.param vc1=0.325 vc2=0.325 vc3=0.325 vc4=0.325
.param seg1=3n seg2=0 seg3=0 seg4=0 tramp=20p step=0.5p
.param t1={seg1} t2={t1+seg2} t3={t2+seg3} tstop={t3+seg4}

* supplies, the ring and its loads apart from the stimuli
Vsupply vdd 0 {vdd}
Vstimulus stimulus 0 {vdd}

* control voltage steps
Vcontrol vctrl 0 pwl(0 {vc1} {t1} {vc1} {t1+tramp} {vc2} {t2} {vc2} {t2+tramp} {vc3} {t3} {vc3} {t3+tramp} {vc4})

* reference current and enable
Ireference vdd iref 10u
Xenable 0 stimulus 0 en INVx2_ASAP7_75t_R

* static levels and band code through kit inverters
Xhigh 0 stimulus 0 high INVx2_ASAP7_75t_R
Xlow 0 stimulus stimulus low INVx2_ASAP7_75t_R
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

* select held low, reference held still
Xsel 0 stimulus stimulus sel INVx2_ASAP7_75t_R
Xselb 0 stimulus 0 selb INVx2_ASAP7_75t_R
Xrefp 0 stimulus stimulus refp INVx2_ASAP7_75t_R
Xrefn 0 stimulus 0 refn INVx2_ASAP7_75t_R

* bias and ring
Xbias vdd 0 iref vctrl en vbp vbn vbpcp vbncp bias
Xring vdd 0 refp refn sel selb vbp vbn b4 b3 b2 b1 b0 p0 p1 p2 p3 n0 n1 n2 n3 ring

* output buffer and clock tree root
Xclkbuf vdd 0 n0 clkout clkbuf
Xroot 0 vdd clkout tree BUFx24_ASAP7_75t_R
Ctree tree 0 {ctree}

* divider, selgen and ipd inputs as the ring bench's matched gate loads
* Their real netlists hold dynamic nodes without an operating point and triple the CPU time of
* the kick run, so each phase carries the gate pair that matches the core's ring speed.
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

* kick one stage off the balanced operating point
.ic v(p0)=0 v(n0)={vdd}
.options method=trap abstol=1e-10 vntol=1e-5 itl1=1000
.save v(p0) v(n0) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(clkout) v(vbn) v(vbp) v(iref) v(vbncp) v(vbpcp)
.tran {step} {tstop} 0 {step}
.end
