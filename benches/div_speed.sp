Divider speed on ring-shaped edges
.include header.spice
.include cells.spice
.include circuits/divider.sp

.param freq=10e9 period={1/freq} edge=12p
.param nsel2=1 nsel1=1 nsel0=1
.param cycles=60 step=1p maxstep=1p control=0.45 tstart=1.2n

* supplies
Vdut vdut 0 {vdd}
Vdrive vdrive 0 {vdd}
Vcontrol vctrl 0 {control}

* bias of the ring's fastest band at the top of the window
Ireference vdrive iref 10u
Xenable 0 vdrive 0 en INVx2_ASAP7_75t_R
Xlow 0 vdrive vdrive low INVx2_ASAP7_75t_R
Xbias vdrive 0 iref vctrl en vbp vbn vbpcp vbncp bias

* stage 2 copy
* A ring stage driven by kit inverters gives P2 and N2 the ring's own edges and drive.
* The edges start once the bias has come up from 0 V.
Vp1 p1src 0 PULSE({vdd} 0 {tstart} {edge} {edge} {period/2-edge} {period})
Vn1 n1src 0 PULSE(0 {vdd} {tstart} {edge} {edge} {period/2-edge} {period})
Xp1 0 vdrive p1src p1 INVx2_ASAP7_75t_R
Xn1 0 vdrive n1src n1 INVx2_ASAP7_75t_R
Xstage2 vdrive 0 p1 n1 p2 n2 vbp vbn low low low low low ring_stage

* the other loads on P2 and N2 in the core
* stage 3, the prescaler's clock, and selgen's balance pairs (its whole load on P2 and N2)
Xstage3 vdrive 0 p2 n2 p3 n3 vbp vbn low low low low low ring_stage
Xprescale vdrive 0 p2 low low q3 q2 q1 q0 carry prescale
Nselp2p selp2 p2 vdrive vdrive pmos_slvt nfin=5
Nselp2n selp2 p2 0 0 nmos_slvt nfin=5
Nseln2p seln2 n2 vdrive vdrive pmos_slvt nfin=5
Nseln2n seln2 n2 0 0 nmos_slvt nfin=5
Cp2 p2 0 {cwire*wirescale}
Cn2 n2 0 {cwire*wirescale}
Cp3 p3 0 {cwire*wirescale}
Cn3 n3 0 {cwire*wirescale}

* codes through kit inverters
Vnsel2 nsel2src 0 {vdd*(1-nsel2)}
Vnsel1 nsel1src 0 {vdd*(1-nsel1)}
Vnsel0 nsel0src 0 {vdd*(1-nsel0)}
Xnsel2 0 vdrive nsel2src nsel2 INVx2_ASAP7_75t_R
Xnsel1 0 vdrive nsel1src nsel1 INVx2_ASAP7_75t_R
Xnsel0 0 vdrive nsel0src nsel0 INVx2_ASAP7_75t_R

* divider and the select generator's input load
Xdivider vdut 0 p2 n2 nsel2 nsel1 nsel0 mout divider
Xload 0 vdrive mout load INVx2_ASAP7_75t_R

* Loosen abstol to 0.1 nA, because the default 1 pA stalls the first time steps with the kit cells.
* Start from every node at 0 V (uic), because the first cell's dynamic nodes have no DC solution.
.options method=trap abstol=1e-10 vntol=1e-5 itl1=1000
.save v(p2) v(n2) v(mout) i(vdut)
.tran {step} {tstart+cycles*period+period} 0 {maxstep} uic
.end
