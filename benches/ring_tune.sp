Ring tuning bench
.include header.spice
.include cells.spice
.include circuits/ring.sp

.param bit4=0 bit3=0 bit2=0 bit1=0 bit0=0
.param vc1=0.20 vc2=0.325 vc3=0.45 vc4=0.45
.param seg1=1.3n seg2=1.4n seg3=1.3n seg4=0 dvdd=0 enable=1 tramp=20p step=2p
.param t1={seg1} t2={t1+seg2} t3={t2+seg3} tstop={t3+seg4}

* supply, raised by dvdd in the second segment only
Vsupply vdd 0 pwl(0 {vdd} {t1} {vdd} {t1+tramp} {vdd+dvdd} {t2} {vdd+dvdd} {t2+tramp} {vdd})
Vring vdd vddring 0
Vbias vdd vddbias 0

* control voltage steps
Vcontrol vctrl 0 pwl(0 {vc1} {t1} {vc1} {t1+tramp} {vc2} {t2} {vc2} {t2+tramp} {vc3} {t3} {vc3} {t3+tramp} {vc4})

* reference current and enable
Ireference vddbias iref 10u
Venable enable_in 0 {(1-enable)*vdd}
Xenable 0 vdd enable_in en INVx2_ASAP7_75t_R

* band code through kit inverters
* Several BUFx2 cells in one deck stall the time step, so inverters drive the code.
Vb4 b4_in 0 {(1-bit4)*vdd}
Vb3 b3_in 0 {(1-bit3)*vdd}
Vb2 b2_in 0 {(1-bit2)*vdd}
Vb1 b1_in 0 {(1-bit1)*vdd}
Vb0 b0_in 0 {(1-bit0)*vdd}
Xb4 0 vdd b4_in b4 INVx2_ASAP7_75t_R
Xb3 0 vdd b3_in b3 INVx2_ASAP7_75t_R
Xb2 0 vdd b2_in b2 INVx2_ASAP7_75t_R
Xb1 0 vdd b1_in b1 INVx2_ASAP7_75t_R
Xb0 0 vdd b0_in b0 INVx2_ASAP7_75t_R

* select held low and reference held still
Xsel 0 vdd vdd sel INVx2_ASAP7_75t_R
Xselb 0 vdd 0 selb INVx2_ASAP7_75t_R
Xrefp 0 vdd vdd refp INVx2_ASAP7_75t_R
Xrefn 0 vdd 0 refn INVx2_ASAP7_75t_R

* bias and ring
Xbias vddbias 0 iref vctrl en vbp vbn vbpcp vbncp bias
Xring vddring 0 refp refn sel selb vbp vbn b4 b3 b2 b1 b0 p0 p1 p2 p3 n0 n1 n2 n3 ring

* load each phase as the core does
* The divider and selgen gates are an slvt pair of 9 and 8 fins on every phase, sized so that the
* ring runs within 1 % of its speed in the core (band 00010 at 0.325 V, tt). N3 and P3 also carry
* the ipd's dummy mux inputs and N0 the clkbuf input.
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

* pump unit probes
Ncpnprobe cpn_drain vbncp 0 0 nmos_rvt nfin=2
Vcpn cpn_drain 0 0.35
Ncppprobe cpp_drain vbpcp vdd vdd pmos_rvt nfin=2
Vcpp cpp_drain 0 0.35

* kick the ring off its balanced operating point
.ic v(p0)=0 v(n0)={vdd}

* Loosen abstol and vntol, because the kit cells stall Newton at the defaults.
.options method=trap abstol=1e-10 vntol=1e-5 itl1=1000
.save v(p0) v(n0) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(vbn) v(vbp) v(vctrl) v(vdd) i(vring) i(vbias) i(vcpn) i(vcpp)
.tran {step} {tstop} 0 {step}
.end
