IPD retiming bench

.include header.spice
.include cells.spice

.param control=0.325 tstep_max=2p
.param bit4=0 bit3=0 bit2=0 bit1=0 bit0=0 divide=15
.param first=0 second=31 refd_lag=90p div_late=40p
.param tref={1/fref_hz}
.param tfb={tref/divide}
.param tedge=15p
.param t0=300p
.param tswitch={t0+0.75*tref}

* supplies and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcontrol vctrl 0 {control}
Ireference vdd iref 10u
Xenable vss vdd vss en INVx2_ASAP7_75t_R
Xbias vdd vss iref vctrl en vbp vbn vbpcp vbncp bias

* injection on, through kit inverters
Xlow vss vdd vdd low INVx2_ASAP7_75t_R
Xsel vss vdd vss sel INVx2_ASAP7_75t_R
Xselb vss vdd vdd selb INVx2_ASAP7_75t_R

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

* SDLY code, first for the first REF edge and second for the next, switched in REFP's low half
.param a4={1-floor(first/16)+2*floor(first/32)} b4={1-floor(second/16)+2*floor(second/32)}
.param a3={1-floor(first/8)+2*floor(first/16)} b3={1-floor(second/8)+2*floor(second/16)}
.param a2={1-floor(first/4)+2*floor(first/8)} b2={1-floor(second/4)+2*floor(second/8)}
.param a1={1-floor(first/2)+2*floor(first/4)} b1={1-floor(second/2)+2*floor(second/4)}
.param a0={1-first+2*floor(first/2)} b0={1-second+2*floor(second/2)}
Vs4 s4_src 0 PWL(0 {a4*vdd} {tswitch} {a4*vdd} {tswitch+tedge} {b4*vdd})
Vs3 s3_src 0 PWL(0 {a3*vdd} {tswitch} {a3*vdd} {tswitch+tedge} {b3*vdd})
Vs2 s2_src 0 PWL(0 {a2*vdd} {tswitch} {a2*vdd} {tswitch+tedge} {b2*vdd})
Vs1 s1_src 0 PWL(0 {a1*vdd} {tswitch} {a1*vdd} {tswitch+tedge} {b1*vdd})
Vs0 s0_src 0 PWL(0 {a0*vdd} {tswitch} {a0*vdd} {tswitch+tedge} {b0*vdd})
Xs4 vss vdd s4_src sdly4 INVx2_ASAP7_75t_R
Xs3 vss vdd s3_src sdly3 INVx2_ASAP7_75t_R
Xs2 vss vdd s2_src sdly2 INVx2_ASAP7_75t_R
Xs1 vss vdd s1_src sdly1 INVx2_ASAP7_75t_R
Xs0 vss vdd s0_src sdly0 INVx2_ASAP7_75t_R

* two REF edges from t0, each side through one kit inverter
Vrefp_src refp_src 0 PULSE({vdd} 0 {t0} {tedge} {tedge} {tref/2-tedge} {tref})
Vrefn_src refn_src 0 PULSE(0 {vdd} {t0} {tedge} {tedge} {tref/2-tedge} {tref})
Xrefp vss vdd refp_src refp INVx2_ASAP7_75t_R
Xrefn vss vdd refn_src refn INVx2_ASAP7_75t_R

* ring edges on the REF edges
Vfbp_src fbp_src 0 PULSE({vdd} 0 {t0-tfb} {tedge} {tedge} {tfb/2-tedge} {tfb})
Vfbn_src fbn_src 0 PULSE(0 {vdd} {t0-tfb} {tedge} {tedge} {tfb/2-tedge} {tfb})
Xfbp vss vdd fbp_src fbp INVx2_ASAP7_75t_R
Xfbn vss vdd fbn_src fbn INVx2_ASAP7_75t_R

* stage 0 and its next stage
Xmux vdd vss fbp fbn refp refn sel selb p0 n0 vbp vbn b4 b3 b2 b1 b0 inj_mux
Xnext vdd vss p0 n0 p1 n1 vbp vbn b4 b3 b2 b1 b0 ring_stage
Cp0 p0 vss {cwire*wirescale}
Cn0 n0 vss {cwire*wirescale}

* the other loads on P0 and N0 in the core, as in the EARLY bench
Nselp0p selp0 p0 vdd vdd pmos_slvt nfin=14
Nselp0n selp0 p0 vss vss nmos_slvt nfin=12
Nseln0p seln0 n0 vdd vdd pmos_slvt nfin=14
Nseln0n seln0 n0 vss vss nmos_slvt nfin=12
Xclkbuf vdd vss n0 clkout clkbuf

* REFD refd_lag after the REFP source, DIV with it on the first edge and div_late after it on
* the second, each through two kit inverters
Vrefd refd_src 0 PULSE(0 {vdd} {t0+refd_lag} {tedge} {tedge} {tref/2-tedge} {tref})
Xrefd_mid vss vdd refd_src refd_mid INVx2_ASAP7_75t_R
Xrefd vss vdd refd_mid refd INVx2_ASAP7_75t_R
Vdiv div_src 0 PULSE(0 {vdd} {t0+refd_lag} {tedge} {tedge} {tfb-tedge} {tref+div_late})
Xdiv_mid vss vdd div_src div_mid INVx2_ASAP7_75t_R
Xdiv vss vdd div_mid div INVx2_ASAP7_75t_R

* detector
Xdut vdd vss p0 n0 refp refn refd div sdly4 sdly3 sdly2 sdly1 sdly0 early slip ipd

* logic inputs as loads
Xearly_load vss vdd early early_load INVx2_ASAP7_75t_R
Xslip_load vss vdd slip slip_load INVx2_ASAP7_75t_R

* Loosen abstol and vntol, because the kit cells stall Newton at the defaults.
.options method=trap abstol=1e-10 vntol=1e-5 itl1=1000

* Guide the operating point to the sampler's reset state and one state of the EARLY latch,
* because Newton can stall in the latches' middle. The retiming flip-flops start wherever the
* operating point leaves them, so the bench times only changes after the first REFP edge.
.nodeset v(xdut.outp)={vdd} v(xdut.outn)={vdd} v(xdut.dn)={vdd} v(xdut.dp)={vdd}
.nodeset v(xdut.q)=0 v(xdut.qb)={vdd}

.save v(refp) v(refd) v(div) v(early) v(slip) v(xdut.q) v(xdut.slip_now)
.tran 1p {t0+tref+refd_lag+tref/2+400p} 0 {tstep_max}
.end
