Ring start from the latched state
.include header.spice
.include cells.spice
.include circuits/ring.sp

.param bit4=0 bit3=0 bit2=0 bit1=0 bit0=0
.param control=0.325 tstop=2n enable=1 selstart=100p selhold=0 kick=0 tramp=20p step=2p

Vsupply vdd 0 {vdd}
Vring vdd vddring 0
Vbias vdd vddbias 0

Vcontrol vctrl 0 {control}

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

* select low, then high for selhold when it is set
* SEL rises only after the operating point, because at ff_m40c the operating point with SEL high
* against the latched ring fails at the IREF node.
Vselect select_in 0 pwl(0 {vdd} {selstart} {vdd} {selstart+tramp} {(selhold > 0 ? 0 : 1)*vdd}
+ {selstart+selhold} {(selhold > 0 ? 0 : 1)*vdd} {selstart+selhold+tramp} {vdd})
Xsel 0 vdd select_in sel INVx2_ASAP7_75t_R
Xselb 0 vdd sel selb INVx2_ASAP7_75t_R
Xrefp 0 vdd vdd refp INVx2_ASAP7_75t_R
Xrefn 0 vdd 0 refn INVx2_ASAP7_75t_R

* bias and ring
Xbias vddbias 0 iref vctrl en vbp vbn vbpcp vbncp bias
Xring vddring 0 refp refn sel selb vbp vbn b4 b3 b2 b1 b0 p0 p1 p2 p3 n0 n1 n2 n3 ring

* equal phase loads
* Each load is the device pair of a kit INVx2 without its extracted wiring, which would double the run time.
Nload_p0n load_p0 p0 0 0 nmos_rvt nfin=6
Nload_p0p load_p0 p0 vdd vdd pmos_rvt nfin=6
Nload_p1n load_p1 p1 0 0 nmos_rvt nfin=6
Nload_p1p load_p1 p1 vdd vdd pmos_rvt nfin=6
Nload_p2n load_p2 p2 0 0 nmos_rvt nfin=6
Nload_p2p load_p2 p2 vdd vdd pmos_rvt nfin=6
Nload_p3n load_p3 p3 0 0 nmos_rvt nfin=6
Nload_p3p load_p3 p3 vdd vdd pmos_rvt nfin=6
Nload_n0n load_n0 n0 0 0 nmos_rvt nfin=6
Nload_n0p load_n0 n0 vdd vdd pmos_rvt nfin=6
Nload_n1n load_n1 n1 0 0 nmos_rvt nfin=6
Nload_n1p load_n1 n1 vdd vdd pmos_rvt nfin=6
Nload_n2n load_n2 n2 0 0 nmos_rvt nfin=6
Nload_n2p load_n2 n2 vdd vdd pmos_rvt nfin=6
Nload_n3n load_n3 n3 0 0 nmos_rvt nfin=6
Nload_n3p load_n3 n3 vdd vdd pmos_rvt nfin=6

* pump unit probes
Ncpnprobe cpn_drain vbncp 0 0 nmos_rvt nfin=2
Vcpn cpn_drain 0 0.35
Ncppprobe cpp_drain vbpcp vdd vdd pmos_rvt nfin=2
Vcpp cpp_drain 0 0.35

* upset N0 alone by a short current pulse
* The pulse breaks the symmetry of the two halves after the operating point, which an
* unequal .ic on P0 and N0 cannot do because that operating point fails at ff_m40c.
Ikick 0 n0 pulse(0 {kick} {selstart} 5p 5p 10p 1)

* start from the state that the main inverters hold
.ic v(p0)=0 v(n0)=0 v(p1)={vdd} v(n1)={vdd} v(p2)=0 v(n2)=0 v(p3)={vdd} v(n3)={vdd}

* Loosen abstol and vntol, because the kit cells stall Newton at the defaults.
.options method=trap abstol=1e-10 vntol=1e-5 itl1=1000
.save v(p0) v(n0) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(vbn) v(vbp) v(vctrl) v(vdd) i(vring) i(vbias) i(vcpn) i(vcpp)
.tran {step} {tstop} 0 {step}
.end
