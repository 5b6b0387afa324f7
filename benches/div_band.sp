Divider on slow-band ring edges
.include header.spice
.include cells.spice
.include circuits/divider.sp

.param freq=2.5e9 period={1/freq} edge=12p
.param nsel2=0 nsel1=0 nsel0=0
.param bit4=1 bit3=1 bit2=1 bit1=1 bit0=1
.param cycles=28 step=1p maxstep=1p control=0.315 tstart=1.2n

* supplies
Vdut vdut 0 {vdd}
Vdrive vdrive 0 {vdd}
Vcontrol vctrl 0 {control}

* bias at the band's lock voltage
Ireference vdrive iref 10u
Xenable 0 vdrive 0 en INVx2_ASAP7_75t_R
Xlow 0 vdrive vdrive low INVx2_ASAP7_75t_R
Xbias vdrive 0 iref vctrl en vbp vbn vbpcp vbncp bias

* band code through kit inverters
Vb4 b4src 0 {vdd*(1-bit4)}
Vb3 b3src 0 {vdd*(1-bit3)}
Vb2 b2src 0 {vdd*(1-bit2)}
Vb1 b1src 0 {vdd*(1-bit1)}
Vb0 b0src 0 {vdd*(1-bit0)}
Xb4 0 vdrive b4src b4 INVx2_ASAP7_75t_R
Xb3 0 vdrive b3src b3 INVx2_ASAP7_75t_R
Xb2 0 vdrive b2src b2 INVx2_ASAP7_75t_R
Xb1 0 vdrive b1src b1 INVx2_ASAP7_75t_R
Xb0 0 vdrive b0src b0 INVx2_ASAP7_75t_R

* stage 1 and stage 2 copies
* Stage 2 is driven by a stage 1 copy, so P1 and N1 have the band's own slow edges as well.
* The edges start once the bias has come up from 0 V.
Vp0 p0src 0 PULSE({vdd} 0 {tstart} {edge} {edge} {period/2-edge} {period})
Vn0 n0src 0 PULSE(0 {vdd} {tstart} {edge} {edge} {period/2-edge} {period})
Xp0 0 vdrive p0src p0 INVx2_ASAP7_75t_R
Xn0 0 vdrive n0src n0 INVx2_ASAP7_75t_R
Xstage1 vdrive 0 p0 n0 p1 n1 vbp vbn b4 b3 b2 b1 b0 ring_stage
Xstage2 vdrive 0 p1 n1 p2 n2 vbp vbn b4 b3 b2 b1 b0 ring_stage

* the other loads on P2 and N2 in the core
Xstage3 vdrive 0 p2 n2 p3 n3 vbp vbn b4 b3 b2 b1 b0 ring_stage
Xprescale vdrive 0 p2 low low q3 q2 q1 q0 carry prescale
Nselp2p selp2 p2 vdrive vdrive pmos_slvt nfin=5
Nselp2n selp2 p2 0 0 nmos_slvt nfin=5
Nseln2p seln2 n2 vdrive vdrive pmos_slvt nfin=5
Nseln2n seln2 n2 0 0 nmos_slvt nfin=5
Cp1 p1 0 {cwire*wirescale}
Cn1 n1 0 {cwire*wirescale}
Cp2 p2 0 {cwire*wirescale}
Cn2 n2 0 {cwire*wirescale}
Cp3 p3 0 {cwire*wirescale}
Cn3 n3 0 {cwire*wirescale}

* divide code through kit inverters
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
.save v(p2) v(n2) v(mout) v(xdivider.xfirst.x1) v(xdivider.xfirst.x2) i(vdut)
.tran {step} {tstart+cycles*period+period} 0 {maxstep} uic
.end
