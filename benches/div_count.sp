Divider count from one ring phase pair
.include header.spice
.include cells.spice
.include circuits/divider.sp

.param freq=4.6875e9 period={1/freq} edge=12p
.param nsel2=1 nsel1=1 nsel0=1
.param cycles=60 step=1p maxstep=2p

* supplies
Vdut vdut 0 {vdd}
Vdrive vdrive 0 {vdd}

* ring phases P2 and N2, each through a source resistance and a kit buffer
Vp2 p2src 0 PULSE(0 {vdd} {period*(1+2/8)} {edge} {edge} {period/2-edge} {period})
Vn2 n2src 0 PULSE(0 {vdd} {period*(1+6/8)} {edge} {edge} {period/2-edge} {period})
Rp2 p2src p2in 200
Rn2 n2src n2in 200
Xp2 0 vdrive p2in p2 BUFx4_ASAP7_75t_R
Xn2 0 vdrive n2in n2 BUFx4_ASAP7_75t_R

* codes
Vnsel2 nsel2src 0 {vdd*nsel2}
Vnsel1 nsel1src 0 {vdd*nsel1}
Vnsel0 nsel0src 0 {vdd*nsel0}
Xnsel2 0 vdrive nsel2src nsel2 BUFx2_ASAP7_75t_R
Xnsel1 0 vdrive nsel1src nsel1 BUFx2_ASAP7_75t_R
Xnsel0 0 vdrive nsel0src nsel0 BUFx2_ASAP7_75t_R

* divider and the select generator's input load
Xdivider vdut 0 p2 n2 nsel2 nsel1 nsel0 mout divider
Xload 0 vdrive mout load INVx2_ASAP7_75t_R

* Loosen abstol to 0.1 nA, because the default 1 pA stalls the first time steps with the kit buffers.
* Start from every node at 0 V (uic), because the first cell's dynamic nodes have no DC solution.
.options abstol=1e-10
.save v(p2) v(mout) i(vdut)
.tran {step} {cycles*period+period} 0 {maxstep} uic
.meas tran supply avg i(vdut) from={period} to={cycles*period+period}
.end
