Injection multiplexer paths in the ring
.include header.spice
.include cells.spice
.include circuits/ring.sp
.include circuits/divider.sp
.include benches/ring_loads.sp

.param bit4=0 bit3=0 bit2=0 bit1=0 bit0=0 control=0.325 step=2p
.param tforce=1.6n tstop=2.4n

* supplies, the ring's apart from the stimuli
Vsupply vdd 0 {vdd}
Vstimulus stimulus 0 {vdd}
Vcontrol vctrl 0 {control}

* reference current and enable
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

* one reference pulse through two kit inverters, 0.1 ns after FORCE rises
Vref ref_source 0 PWL(0 0 {tforce+100p} 0 {tforce+115p} {vdd} {tforce+400p} {vdd} {tforce+415p} 0)
Xref_first 0 stimulus ref_source ref_inverted INVx2_ASAP7_75t_R
Xref_second 0 stimulus ref_inverted refin INVx2_ASAP7_75t_R

* reference path at mid TRIM, REFD loaded by a gate
Xt5 0 stimulus 0 t5 INVx2_ASAP7_75t_R
Xt4 0 stimulus stimulus t4 INVx2_ASAP7_75t_R
Xt3 0 stimulus stimulus t3 INVx2_ASAP7_75t_R
Xt2 0 stimulus stimulus t2 INVx2_ASAP7_75t_R
Xt1 0 stimulus stimulus t1 INVx2_ASAP7_75t_R
Xt0 0 stimulus stimulus t0 INVx2_ASAP7_75t_R
Xrefpath vdd 0 refin t5 t4 t3 t2 t1 t0 refp refn refd refpath
Xrefd_load 0 vdd refd refd_load INVx2_ASAP7_75t_R
Cwrefd refd 0 {cwire*wirescale}

* FORCE low while the ring runs, then high
* FORCE opens SEL directly, so stage 0 takes the REF edges through its REF branch alone.
Vforce force_source 0 PWL(0 {vdd} {tforce} {vdd} {tforce+15p} 0)
Xforce 0 stimulus force_source force INVx2_ASAP7_75t_R

* bias, ring and its real next stages
Xbias vdd 0 iref vctrl en vbp vbn vbpcp vbncp bias
Xring vdd 0 refp refn sel selb vbp vbn b4 b3 b2 b1 b0 p0 p1 p2 p3 n0 n1 n2 n3 ring
Xloads vdd 0 p0 p1 p2 p3 n0 n1 n2 n3 refp refn sel selb force ring_loads

* Start from 0 V (uic) as the tuning runs do, with selgen disarmed and stage 0 kicked.
.ic v(p0)=0 v(n0)={vdd}
.ic v(xloads.xselgen.armedslave)=0 v(xloads.xselgen.armedb)={vdd} v(xloads.xselgen.armed)=0
.ic v(sel)=0 v(selb)={vdd}

* Loosen abstol and vntol, because the kit cells stall Newton at the defaults.
.options method=trap abstol=1e-10 vntol=1e-5 itl1=1000
.save v(p0) v(n0) v(p3) v(n3) v(refp) v(refn) v(sel) v(selb) v(force)
.tran {step} {tstop} 0 {step} uic
.end
