IPD sampler delay bench

.include header.spice
.include cells.spice

.param tstep_max=2p
.param tcycle=500p
.param tedge=15p
.param t0=400p
.param tcode={t0+150p-tcycle}

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* REFP rising at t0 and every cycle after it
Vrefp_src refp_src 0 PULSE({vdd} 0 {t0} {tedge} {tedge} {tcycle/2-tedge} {tcycle})
Vrefn_src refn_src 0 PULSE(0 {vdd} {t0} {tedge} {tedge} {tcycle/2-tedge} {tcycle})
Xrefp vss vdd refp_src refp INVx2_ASAP7_75t_R
Xrefn vss vdd refn_src refn INVx2_ASAP7_75t_R

* SDLY counts up by one each cycle
* The code changes 150 ps after each REFP edge, once the slowest clock edge has passed, so the
* local code lines settle well before the next edge.
Vs0 s0_src 0 PULSE({vdd} 0 {tcode+1*tcycle} {tedge} {tedge} {1*tcycle-tedge} {2*tcycle})
Vs1 s1_src 0 PULSE({vdd} 0 {tcode+2*tcycle} {tedge} {tedge} {2*tcycle-tedge} {4*tcycle})
Vs2 s2_src 0 PULSE({vdd} 0 {tcode+4*tcycle} {tedge} {tedge} {4*tcycle-tedge} {8*tcycle})
Vs3 s3_src 0 PULSE({vdd} 0 {tcode+8*tcycle} {tedge} {tedge} {8*tcycle-tedge} {16*tcycle})
Vs4 s4_src 0 PULSE({vdd} 0 {tcode+16*tcycle} {tedge} {tedge} {16*tcycle-tedge} {32*tcycle})
Xs4 vss vdd s4_src sdly4 INVx2_ASAP7_75t_R
Xs3 vss vdd s3_src sdly3 INVx2_ASAP7_75t_R
Xs2 vss vdd s2_src sdly2 INVx2_ASAP7_75t_R
Xs1 vss vdd s1_src sdly1 INVx2_ASAP7_75t_R
Xs0 vss vdd s0_src sdly0 INVx2_ASAP7_75t_R

* stage-0 outputs, REFD and DIV held still
Xp0 vss vdd vdd p0 INVx2_ASAP7_75t_R
Xn0 vss vdd vss n0 INVx2_ASAP7_75t_R
Xrefd vss vdd vdd refd INVx2_ASAP7_75t_R
Xdiv vss vdd vdd div INVx2_ASAP7_75t_R

* detector
Xdut vdd vss p0 n0 refp refn refd div sdly4 sdly3 sdly2 sdly1 sdly0 early slip ipd

* logic inputs as loads
Xearly_load vss vdd early early_load INVx2_ASAP7_75t_R
Xslip_load vss vdd slip slip_load INVx2_ASAP7_75t_R

* Loosen abstol and vntol, because the kit cells stall Newton at the defaults.
.options method=trap abstol=1e-10 vntol=1e-5 itl1=1000
.save v(refp) v(xdut.clk) v(sdly0) v(sdly4)
.tran 1p {t0+32*tcycle} 0 {tstep_max}
.end
