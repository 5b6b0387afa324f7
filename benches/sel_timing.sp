Select timing from eight ring phases
.include header.spice
.include cells.spice
.include circuits/divider.sp

.param freq=4.6875e9 period={1/freq} edge=20p
.param nsel2=1 nsel1=1 nsel0=1 injen=1 stopped=0 stop_after=3
.param skip_at=1 skip_off=2 skip_on2=3 skip_off2=4
.param force_at=1 release_at=1 request_at=1 request_until=2
.param cycles=40 step=1p maxstep=1p

* supplies
Vdut vdut 0 {vdd}
Vdrive vdrive 0 {vdd}

* ring phases, each through a kit inverter
* With stopped set, the phases run stop_after cycles, so the flip-flops start from a known state,
* and then hold the levels of the latched ring (both outputs of a stage equal).
Vp0 p0src 0 PULSE({vdd} 0 {period*(1+0/8)} {edge} {edge} {period/2-edge} {period} {stopped ? stop_after : 1e6})
Vn1 n1src 0 PULSE({stopped ? 0 : vdd} {stopped ? vdd : 0} {period*(1+1/8)} {edge} {edge} {period/2-edge} {period} {stopped ? stop_after : 1e6})
Vp2 p2src 0 PULSE({vdd} 0 {period*(1+2/8)} {edge} {edge} {period/2-edge} {period} {stopped ? stop_after : 1e6})
Vn3 n3src 0 PULSE({stopped ? 0 : vdd} {stopped ? vdd : 0} {period*(1+3/8)} {edge} {edge} {period/2-edge} {period} {stopped ? stop_after : 1e6})
Vn0 n0src 0 PULSE({vdd} 0 {period*(1+4/8)} {edge} {edge} {period/2-edge} {period} {stopped ? stop_after : 1e6})
Vp1 p1src 0 PULSE({stopped ? 0 : vdd} {stopped ? vdd : 0} {period*(1+5/8)} {edge} {edge} {period/2-edge} {period} {stopped ? stop_after : 1e6})
Vn2 n2src 0 PULSE({vdd} 0 {period*(1+6/8)} {edge} {edge} {period/2-edge} {period} {stopped ? stop_after : 1e6})
Vp3 p3src 0 PULSE({stopped ? 0 : vdd} {stopped ? vdd : 0} {period*(1+7/8)} {edge} {edge} {period/2-edge} {period} {stopped ? stop_after : 1e6})
Xp0 0 vdrive p0src p0 INVx2_ASAP7_75t_R
Xn1 0 vdrive n1src n1 INVx2_ASAP7_75t_R
Xp2 0 vdrive p2src p2 INVx2_ASAP7_75t_R
Xn3 0 vdrive n3src n3 INVx2_ASAP7_75t_R
Xn0 0 vdrive n0src n0 INVx2_ASAP7_75t_R
Xp1 0 vdrive p1src p1 INVx2_ASAP7_75t_R
Xn2 0 vdrive n2src n2 INVx2_ASAP7_75t_R
Xp3 0 vdrive p3src p3 INVx2_ASAP7_75t_R

* next ring stage inputs
* Each phase carries the input devices of the stage that it drives, so the phases have ring-like
* edges. P3 and N3 drive the multiplexer's FB pair below.
Np0loadn 0 p0 0 0 nmos_lvt nfin=8
Np0loadp vdrive p0 vdrive vdrive pmos_lvt nfin=8
Nn0loadn 0 n0 0 0 nmos_lvt nfin=8
Nn0loadp vdrive n0 vdrive vdrive pmos_lvt nfin=8
Np1loadn 0 p1 0 0 nmos_lvt nfin=8
Np1loadp vdrive p1 vdrive vdrive pmos_lvt nfin=8
Nn1loadn 0 n1 0 0 nmos_lvt nfin=8
Nn1loadp vdrive n1 vdrive vdrive pmos_lvt nfin=8
Np2loadn 0 p2 0 0 nmos_lvt nfin=8
Np2loadp vdrive p2 vdrive vdrive pmos_lvt nfin=8
Nn2loadn 0 n2 0 0 nmos_lvt nfin=8
Nn2loadp vdrive n2 vdrive vdrive pmos_lvt nfin=8

* codes, each through a kit inverter
Vnsel2 nsel2src 0 {vdd*(1-nsel2)}
Vnsel1 nsel1src 0 {vdd*(1-nsel1)}
Vnsel0 nsel0src 0 {vdd*(1-nsel0)}
Vinjen injensrc 0 {vdd*(1-injen)}
Xnsel2 0 vdrive nsel2src nsel2 INVx2_ASAP7_75t_R
Xnsel1 0 vdrive nsel1src nsel1 INVx2_ASAP7_75t_R
Xnsel0 0 vdrive nsel0src nsel0 INVx2_ASAP7_75t_R
Xinjenlevel 0 vdrive injensrc injenlevel INVx2_ASAP7_75t_R

* SKIP is high from skip_at to skip_off and from skip_on2 to skip_off2, FORCE from force_at to
* release_at
Vskip skipsrc 0 PWL(0 {vdd} {skip_at} {vdd} {skip_at+edge} 0 {skip_off} 0 {skip_off+edge} {vdd}
+ {skip_on2} {vdd} {skip_on2+edge} 0 {skip_off2} 0 {skip_off2+edge} {vdd})
Vforce forcesrc 0 PWL(0 {vdd} {force_at} {vdd} {force_at+edge} 0 {release_at} 0 {release_at+edge} {vdd})
Xskip 0 vdrive skipsrc skip INVx2_ASAP7_75t_R
Xforce 0 vdrive forcesrc force INVx2_ASAP7_75t_R

* INJ_EN from a flip-flop on DIV, as the sequencer raises it on REFD in lock
* The request is high from request_at to request_until and reaches INJ_EN on the next DIV edge,
* ORed with the static level. The flip-flop is part of the stimulus, so its slave starts high.
Vrequest requestsrc 0 PWL(0 {vdd} {request_at} {vdd} {request_at+edge} 0 {request_until} 0
+ {request_until+edge} {vdd})
Xrequest 0 vdrive requestsrc request INVx2_ASAP7_75t_R
Nrequestmastern requestmaster divload request 0 nmos_lvt nfin=2
Nrequestmasterp requestmaster div request vdrive pmos_lvt nfin=2
Nrequestmasterbn requestmasterb requestmaster 0 0 nmos_lvt nfin=2
Nrequestmasterbp requestmasterb requestmaster vdrive vdrive pmos_lvt nfin=2
Nrequestslaven requestslave div requestmasterb 0 nmos_lvt nfin=2
Nrequestslavep requestslave divload requestmasterb vdrive pmos_lvt nfin=2
Nrequestedn requested requestslave 0 0 nmos_lvt nfin=2
Nrequestedp requested requestslave vdrive vdrive pmos_lvt nfin=2
.ic v(requestslave)={vdd} v(requestmaster)=0
Ninjenbp1 injenb injenlevel injenbmid vdrive pmos_lvt nfin=4
Ninjenbp2 injenbmid requested vdrive vdrive pmos_lvt nfin=4
Ninjenbn1 injenb injenlevel 0 0 nmos_lvt nfin=2
Ninjenbn2 injenb requested 0 0 nmos_lvt nfin=2
Xinjen 0 vdrive injenb injen INVx2_ASAP7_75t_R

* divider on P2 and N2
Xdivider vdut 0 p2 n2 nsel2 nsel1 nsel0 mout divider

* select generator
Xselgen vdut 0 p0 p1 p2 p3 n0 n1 n2 n3 mout injen skip force sel selb div selgen

* injection multiplexer on SEL, SELB and the FB pair, biased as in the ring
Iref vdrive iref 10u
Vcontrol vctrl 0 0.325
Xenable 0 vdrive 0 biasen INVx2_ASAP7_75t_R
Xbias vdrive 0 iref vctrl biasen vbp vbn vbpcp vbncp bias
Xlow 0 vdrive vdrive low INVx2_ASAP7_75t_R
Xhigh 0 vdrive 0 high INVx2_ASAP7_75t_R
Xmux vdrive 0 n3 p3 low high sel selb muxp muxn vbp vbn low low low low low inj_mux
* stage 1 inputs on the multiplexer outputs
Nmuxploadn 0 muxp 0 0 nmos_lvt nfin=8
Nmuxploadp vdrive muxp vdrive vdrive pmos_lvt nfin=8
Nmuxnloadn 0 muxn 0 0 nmos_lvt nfin=8
Nmuxnloadp vdrive muxn vdrive vdrive pmos_lvt nfin=8

* PFD input
Xdivload 0 vdrive div divload INVx2_ASAP7_75t_R

.save v(p1) v(n1) v(p2) v(p3) v(n3) v(mout) v(sel) v(selb) v(div) v(skip) v(force) v(injen)
+ v(xselgen.clear)
+ i(vdut)
* Loosen abstol to 0.1 nA, because the default 1 pA stalls the first time steps with the kit cells.
* Start from every node at 0 V (uic), because the first cell's dynamic nodes have no DC solution.
.options abstol=1e-10
.tran {step} {cycles*period+period} 0 {maxstep} uic
.meas tran supply avg i(vdut) from={period} to={cycles*period+period}
.end
