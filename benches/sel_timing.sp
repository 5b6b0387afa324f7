Select timing from eight ring phases
.include header.spice
.include cells.spice
.include circuits/divider.sp

.param freq=4.6875e9 period={1/freq} edge=12p
.param nsel2=1 nsel1=1 nsel0=1 injen=1
.param cycles=40 step=1p maxstep=1p

* supplies
Vdut vdut 0 {vdd}
Vdrive vdrive 0 {vdd}

* ring phases, each through a kit buffer
Vp0 p0src 0 PULSE(0 {vdd} {period*(1+0/8)} {edge} {edge} {period/2-edge} {period})
Vn1 n1src 0 PULSE(0 {vdd} {period*(1+1/8)} {edge} {edge} {period/2-edge} {period})
Vp2 p2src 0 PULSE(0 {vdd} {period*(1+2/8)} {edge} {edge} {period/2-edge} {period})
Vn3 n3src 0 PULSE(0 {vdd} {period*(1+3/8)} {edge} {edge} {period/2-edge} {period})
Vn0 n0src 0 PULSE(0 {vdd} {period*(1+4/8)} {edge} {edge} {period/2-edge} {period})
Vp1 p1src 0 PULSE(0 {vdd} {period*(1+5/8)} {edge} {edge} {period/2-edge} {period})
Vn2 n2src 0 PULSE(0 {vdd} {period*(1+6/8)} {edge} {edge} {period/2-edge} {period})
Vp3 p3src 0 PULSE(0 {vdd} {period*(1+7/8)} {edge} {edge} {period/2-edge} {period})
Xp0 0 vdrive p0src p0 BUFx4_ASAP7_75t_R
Xn1 0 vdrive n1src n1 BUFx4_ASAP7_75t_R
Xp2 0 vdrive p2src p2 BUFx4_ASAP7_75t_R
Xn3 0 vdrive n3src n3 BUFx4_ASAP7_75t_R
Xn0 0 vdrive n0src n0 BUFx4_ASAP7_75t_R
Xp1 0 vdrive p1src p1 BUFx4_ASAP7_75t_R
Xn2 0 vdrive n2src n2 BUFx4_ASAP7_75t_R
Xp3 0 vdrive p3src p3 BUFx4_ASAP7_75t_R

* codes
Vnsel2 nsel2src 0 {vdd*nsel2}
Vnsel1 nsel1src 0 {vdd*nsel1}
Vnsel0 nsel0src 0 {vdd*nsel0}
Vinjen injensrc 0 {vdd*injen}
Xnsel2 0 vdrive nsel2src nsel2 BUFx2_ASAP7_75t_R
Xnsel1 0 vdrive nsel1src nsel1 BUFx2_ASAP7_75t_R
Xnsel0 0 vdrive nsel0src nsel0 BUFx2_ASAP7_75t_R
Xinjen 0 vdrive injensrc injen BUFx2_ASAP7_75t_R

* divider on P2 and N2
Xdivider vdut 0 p2 n2 nsel2 nsel1 nsel0 mout divider

* select generator
Xselgen vdut 0 p0 p1 p2 p3 n0 n1 n2 n3 mout injen sel selb div selgen

* multiplexer select inputs and PFD input
Xselload1 0 vdrive sel selload1 INVx2_ASAP7_75t_R
Xselload2 0 vdrive sel selload2 INVx2_ASAP7_75t_R
Xselbload1 0 vdrive selb selbload1 INVx2_ASAP7_75t_R
Xselbload2 0 vdrive selb selbload2 INVx2_ASAP7_75t_R
Xdivload 0 vdrive div divload INVx2_ASAP7_75t_R

.save v(p1) v(n1) v(p2) v(p3) v(n3) v(mout) v(sel) v(selb) v(div) i(vdut)
* Loosen abstol to 0.1 nA, because the default 1 pA stalls the first time steps with the kit buffers.
* Start from every node at 0 V (uic), because the first cell's dynamic nodes have no DC solution.
.options abstol=1e-10
.tran {step} {cycles*period+period} 0 {maxstep} uic
.meas tran supply avg i(vdut) from={period} to={cycles*period+period}
.end
