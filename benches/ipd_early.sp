IPD EARLY sampler bench

.include header.spice
.include cells.spice

.param inject=1 code=0 skew=0 control=0.325 tstep_max=2p
.param bit4=0 bit3=0 bit2=0 bit1=0 bit0=0 divide=15
.param tref={1/fref_hz}
.param tfb={tref/divide}
.param tedge=15p
.param t0=300p

* supplies and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcontrol vctrl 0 {control}
Ireference vdd iref 10u
Xenable vss vdd vss en INVx2_ASAP7_75t_R
Xbias vdd vss iref vctrl en vbp vbn vbpcp vbncp bias

* static levels through kit inverters
Xlow vss vdd vdd low INVx2_ASAP7_75t_R
Vsel sel_src 0 {(1-inject)*vdd}
Xsel vss vdd sel_src sel INVx2_ASAP7_75t_R
Vselb selb_src 0 {inject*vdd}
Xselb vss vdd selb_src selb INVx2_ASAP7_75t_R

* band code through kit inverters
Vb4 b4_src 0 {(1-bit4)*vdd}
Vb3 b3_src 0 {(1-bit3)*vdd}
Vb2 b2_src 0 {(1-bit2)*vdd}
Vb1 b1_src 0 {(1-bit1)*vdd}
Vb0 b0_src 0 {(1-bit0)*vdd}
Xb4 vss vdd b4_src b4 INVx2_ASAP7_75t_R
Xb3 vss vdd b3_src b3 INVx2_ASAP7_75t_R
Xb2 vss vdd b2_src b2 INVx2_ASAP7_75t_R
Xb1 vss vdd b1_src b1 INVx2_ASAP7_75t_R
Xb0 vss vdd b0_src b0 INVx2_ASAP7_75t_R

* SDLY code, bit k high where code has it
Vs4 s4_src 0 {(1-floor(code/16)+2*floor(code/32))*vdd}
Vs3 s3_src 0 {(1-floor(code/8)+2*floor(code/16))*vdd}
Vs2 s2_src 0 {(1-floor(code/4)+2*floor(code/8))*vdd}
Vs1 s1_src 0 {(1-floor(code/2)+2*floor(code/4))*vdd}
Vs0 s0_src 0 {(1-code+2*floor(code/2))*vdd}
Xs4 vss vdd s4_src sdly4 INVx2_ASAP7_75t_R
Xs3 vss vdd s3_src sdly3 INVx2_ASAP7_75t_R
Xs2 vss vdd s2_src sdly2 INVx2_ASAP7_75t_R
Xs1 vss vdd s1_src sdly1 INVx2_ASAP7_75t_R
Xs0 vss vdd s0_src sdly0 INVx2_ASAP7_75t_R

* REF edge at t0, each side through one kit inverter
Vrefp_src refp_src 0 PULSE({vdd} 0 {t0} {tedge} {tedge} {tref/2-tedge} {tref})
Vrefn_src refn_src 0 PULSE(0 {vdd} {t0} {tedge} {tedge} {tref/2-tedge} {tref})
Xrefp vss vdd refp_src refp INVx2_ASAP7_75t_R
Xrefn vss vdd refn_src refn INVx2_ASAP7_75t_R

* ring edges at divide times REF, FBP rising skew (ps) after REFP
Vfbp_src fbp_src 0 PULSE({vdd} 0 {t0+skew*1p-tfb} {tedge} {tedge} {tfb/2-tedge} {tfb})
Vfbn_src fbn_src 0 PULSE(0 {vdd} {t0+skew*1p-tfb} {tedge} {tedge} {tfb/2-tedge} {tfb})
Xfbp vss vdd fbp_src fbp INVx2_ASAP7_75t_R
Xfbn vss vdd fbn_src fbn INVx2_ASAP7_75t_R

* stage 0 and its next stage
Xmux vdd vss fbp fbn refp refn sel selb p0 n0 vbp vbn b4 b3 b2 b1 b0 inj_mux
Xnext vdd vss p0 n0 p1 n1 vbp vbn b4 b3 b2 b1 b0 ring_stage
Cp0 p0 vss {cwire*wirescale}
Cn0 n0 vss {cwire*wirescale}

* the other loads on P0 and N0 in the core
* The pairs copy selgen's balance load, its whole load on P0 and N0. The clock buffer drives no
* tree root here, because the extracted BUFx24 slows every run and does not load N0.
Nselp0p selp0 p0 vdd vdd pmos_slvt nfin=14
Nselp0n selp0 p0 vss vss nmos_slvt nfin=12
Nseln0p seln0 n0 vdd vdd pmos_slvt nfin=14
Nseln0n seln0 n0 vss vss nmos_slvt nfin=12
Xclkbuf vdd vss n0 clkout clkbuf

* REFD and DIV held low
Xrefd vss vdd vdd refd INVx2_ASAP7_75t_R
Xdiv vss vdd vdd div INVx2_ASAP7_75t_R

* detector
Xdut vdd vss p0 n0 refp refn refd div sdly4 sdly3 sdly2 sdly1 sdly0 early slip ipd

* logic inputs as loads
Xearly_load vss vdd early early_load INVx2_ASAP7_75t_R
Xslip_load vss vdd slip slip_load INVx2_ASAP7_75t_R

* Loosen abstol and vntol, because the kit cells stall Newton at the defaults.
.options method=trap abstol=1e-10 vntol=1e-5 itl1=1000

* Guide the operating point to the sampler's reset state and one state of the EARLY latch,
* because Newton can stall in the latches' middle (seen at ff_m40c). The first decision
* overwrites the latch.
.nodeset v(xdut.outp)={vdd} v(xdut.outn)={vdd} v(xdut.dn)={vdd} v(xdut.dp)={vdd}
.nodeset v(xdut.q)=0 v(xdut.qb)={vdd}

.save v(refp) v(fbp) v(p0) v(n0) v(early) v(xdut.q) v(xdut.clk) v(xdut.outp) v(xdut.outn)
.tran 1p {t0+300p} 0 {tstep_max}
.end
