moth-inject closed loop at N = 15
.include header.spice
.include cells.spice
.include core.spice

* run timing
.param ref_delay=1 start_time=1 stop_time=25n vpre=0.325 tune_step=1 tune_delta=0 max_step=1p
.param tune_first={tune_step}

* supplies, the IP and its clock tree apart from the stimuli
VDD vdd 0 {vdd}
VSTIMULUS stimulus 0 {vdd}

* Stimuli pass kit inverters only. The kit's BUFx2 and BUFx4 netlists hold 10 uOhm resistors
* that stall Newton (about 18 iterations a step) whenever their input is low.

* reference clock, held low until ref_delay
VREF ref_source 0 PULSE(0 {vdd} {ref_delay} 15p 15p {0.5/fref_hz-15p} {1/fref_hz})
xref_first 0 stimulus ref_source ref_inverted INVx2_ASAP7_75t_R
xref_second 0 stimulus ref_inverted refin INVx2_ASAP7_75t_R

* static code levels
xhigh 0 stimulus 0 high INVx2_ASAP7_75t_R
xlow 0 stimulus stimulus low INVx2_ASAP7_75t_R

* Preset falls, then injection and pump switch on, at start_time.
VSTART start_source 0 PWL(0 0 {start_time} 0 {start_time+15p} {vdd})
xpreset 0 stimulus start_source preset INVx2_ASAP7_75t_R
xstart 0 stimulus preset start INVx2_ASAP7_75t_R

* bias inputs
IREF vdd iref 10u
* VPRE steps up twice by tune_delta when the ring is being tuned, first at tune_first
* It reaches the pump through 200 Ohm. An ideal source straight onto the off preset switch stopped
* the ss_125c lock run at 22.5 ns, with the time step collapsed on the source's branch current.
VPRE vpre_source 0 PWL(0 {vpre} {tune_first} {vpre} {tune_first+20p} {vpre+tune_delta}
+ {tune_first+tune_step} {vpre+tune_delta} {tune_first+tune_step+20p} {vpre+2*tune_delta})
RPRE vpre_source vpre 200

* clock tree root
xroot 0 vdd clkout tree BUFx24_ASAP7_75t_R
Ctree tree 0 {ctree}

.save v(xcore.p0) v(refin) v(xcore.refp) v(xcore.refd) v(xcore.div) v(xcore.n3) v(xcore.sel) v(xcore.vctrl)
+ v(clkout) v(start) i(vdd)
* Start from zero (uic), because the dynamic nodes of the TSPC divider leave no operating point.
.tran 0.5p {stop_time} 0 {max_step} uic
.end
