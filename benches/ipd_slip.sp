IPD lock window bench

.include header.spice
.include cells.spice

.param skew=0 tstep_max=2p
.param tref={1/fref_hz}
.param tfb={tref/nmax}
.param tedge=15p
.param t0=400p

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* REFD at the reference rate
Vrefd refd_src 0 PULSE(0 {vdd} {t0} {tedge} {tedge} {tref/2-tedge} {tref})
Xrefd_mid vss vdd refd_src refd_mid INVx2_ASAP7_75t_R
Xrefd vss vdd refd_mid refd INVx2_ASAP7_75t_R

* DIV one ring cycle wide, skew (ps) after REFD
Vdiv div_src 0 PULSE(0 {vdd} {t0+skew*1p} {tedge} {tedge} {tfb-tedge} {tref})
Xdiv_mid vss vdd div_src div_mid INVx2_ASAP7_75t_R
Xdiv vss vdd div_mid div INVx2_ASAP7_75t_R

* stage-0 outputs and REF held still, SDLY at 0
Xp0 vss vdd vdd p0 INVx2_ASAP7_75t_R
Xn0 vss vdd vss n0 INVx2_ASAP7_75t_R
Xrefp vss vdd vdd refp INVx2_ASAP7_75t_R
Xrefn vss vdd vss refn INVx2_ASAP7_75t_R
Xcode vss vdd vdd low INVx2_ASAP7_75t_R

* detector
Xdut vdd vss p0 n0 refp refn refd div low low low low low early slip ipd

* logic inputs as loads
Xearly_load vss vdd early early_load INVx2_ASAP7_75t_R
Xslip_load vss vdd slip slip_load INVx2_ASAP7_75t_R

* The kit cells' operating point does not converge, so start from zero (uic).
.options abstol=1e-9 vntol=1e-5 itl1=1000
.save v(refd) v(div) v(slip) v(xdut.slip_now) v(xdut.ck_ref) v(xdut.ck_div) v(xdut.div_seen)
+ v(xdut.ref_seen)
.tran 1p {t0+400p} 0 {tstep_max} uic
.end
