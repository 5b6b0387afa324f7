Ring tuning bench
.include header.spice
.include cells.spice
.include circuits/ring.sp
.include circuits/divider.sp
.include benches/ring_loads.sp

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

* reference held still
Xrefp 0 vdd vdd refp INVx2_ASAP7_75t_R
Xrefn 0 vdd 0 refn INVx2_ASAP7_75t_R

* bias and ring
Xbias vddbias 0 iref vctrl en vbp vbn vbpcp vbncp bias
Xring vddring 0 refp refn sel selb vbp vbn b4 b3 b2 b1 b0 p0 p1 p2 p3 n0 n1 n2 n3 ring

* real next stages, SEL and SELB from selgen with injection and FORCE off
Xforce 0 vdd vdd force INVx2_ASAP7_75t_R
Xloads vdd 0 p0 p1 p2 p3 n0 n1 n2 n3 refp refn sel selb force ring_loads

* pump unit probes
Ncpnprobe cpn_drain vbncp 0 0 nmos_rvt nfin=2
Vcpn cpn_drain 0 0.35
Ncppprobe cpp_drain vbpcp vdd vdd pmos_rvt nfin=2
Vcpp cpp_drain 0 0.35

* Start from 0 V (uic), because the divider's dynamic nodes leave no operating point. Kick
* stage 0 only, and start selgen disarmed, so SEL stays low from the first edge.
.ic v(p0)=0 v(n0)={vdd}
.ic v(xloads.xselgen.armedslave)=0 v(xloads.xselgen.armedb)={vdd} v(xloads.xselgen.armed)=0
.ic v(sel)=0 v(selb)={vdd}

* Loosen abstol and vntol, because the kit cells stall Newton at the defaults.
.options method=trap abstol=1e-10 vntol=1e-5 itl1=1000
.save v(p0) v(n0) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(vbn) v(vbp) v(vbncp) v(vbpcp) v(vctrl) v(vdd) i(vring) i(vbias) i(vcpn) i(vcpp)
.tran {step} {tstop} 0 {step} uic
.end
