IPD EARLY sampler bench

.include header.spice
.include cells.spice

.param chop=0 offset=0 tstep_max=6p
.param tref={1/fref_hz}
.param tfb={tref/nmax}
.param tedge=15p
.param t0={5*tfb}

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* FB clock at nmax times the reference
Vfb fb_src 0 PULSE(0 {vdd} 0 {tedge} {tedge} {tfb/2-tedge} {tfb})
Xfb_mid vss vdd fb_src fb_mid INVx2_ASAP7_75t_R
Xfbp vss vdd fb_mid fbp INVx2_ASAP7_75t_R
Xfbn vss vdd fb_src fbn INVx2_ASAP7_75t_R

* REF edge moved by offset (ps) against the sixth FB edge
Vref ref_src 0 PULSE(0 {vdd} {t0+offset*1p} {tedge} {tedge} {tref/2-tedge} {tref})
Xref_mid vss vdd ref_src ref_mid INVx2_ASAP7_75t_R
Xrefp vss vdd ref_mid refp INVx2_ASAP7_75t_R
Xrefn vss vdd ref_src refn INVx2_ASAP7_75t_R

* static controls
Vchop chop_src 0 {chop*vdd}
Xchop vss vdd chop_src chop BUFx2_ASAP7_75t_R
Vlow low_src 0 0
Xrefd vss vdd low_src refd BUFx2_ASAP7_75t_R
Xdiv vss vdd low_src div BUFx2_ASAP7_75t_R

* detector
Xdut vdd vss fbp fbn refp refn refd div chop early slip ipd

* logic inputs as loads
Xearly_load vss vdd early early_load BUFx2_ASAP7_75t_R
Xslip_load vss vdd slip slip_load BUFx2_ASAP7_75t_R

* The kit cells' operating point does not converge, so start from zero (uic) and let the
* supplies and clocks settle for five FB cycles before the REF edge. BUFx2 on a clock line
* stops the run with a time step too small, so clocks pass two INVx2 instead.
.options abstol=1e-9 vntol=1e-5 itl1=1000
.save v(fbp) v(refp) v(early) v(xdut.inp) v(xdut.inm) v(xdut.clk) v(xdut.outp) v(xdut.outn)
.tran 1p {t0+600p} 0 {tstep_max} uic
.end
