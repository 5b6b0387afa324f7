* Charge pump currents at every code
.include header.spice
.include cells.spice

* Supply
Vsupply vdd 0 {vdd}

* Bias the pumps from the bias block, its VCTRL on the swept control voltage
Ireference vdd iref 10u
Xbias vdd 0 iref control high vbp vbn vbpcp vbncp bias

* Drive the static levels through kit inverters
Vstimulus stimulus 0 {vdd}
Xhigh 0 stimulus 0 high INVx2_ASAP7_75t_R
Xlow 0 stimulus stimulus low INVx2_ASAP7_75t_R

* Set PDAC from the swept code
* Each source gives the inverse of one bit of the code, and a kit inverter restores it.
Vcode code 0 0
Bpdac0 pdac0_in 0 V={vdd}*(1-floor(v(code)/1+0.01)+2*floor(v(code)/2+0.01))
Xpdac0 0 stimulus pdac0_in pdac0 INVx2_ASAP7_75t_R
Bpdac1 pdac1_in 0 V={vdd}*(1-floor(v(code)/2+0.01)+2*floor(v(code)/4+0.01))
Xpdac1 0 stimulus pdac1_in pdac1 INVx2_ASAP7_75t_R
Bpdac2 pdac2_in 0 V={vdd}*(1-floor(v(code)/4+0.01)+2*floor(v(code)/8+0.01))
Xpdac2 0 stimulus pdac2_in pdac2 INVx2_ASAP7_75t_R
Bpdac3 pdac3_in 0 V={vdd}*(1-floor(v(code)/8+0.01)+2*floor(v(code)/16+0.01))
Xpdac3 0 stimulus pdac3_in pdac3 INVx2_ASAP7_75t_R

* Hold every output at the swept control voltage through its own probe
Vpreset vpre 0 0.325
Vcontrol control 0 0.325
Vsense_up control out_up 0
Vsense_down control out_down 0
Vsense_acq_up control out_acq_up 0
Vsense_acq_down control out_acq_down 0

* Set one pump in each state
Xup vdd 0 high low low high vbpcp vbncp pdac3 pdac2 pdac1 pdac0 low low
+ low low vpre high out_up cp
Xdown vdd 0 low high high low vbpcp vbncp pdac3 pdac2 pdac1 pdac0 low low
+ low low vpre high out_down cp
Xacq_up vdd 0 high low low high vbpcp vbncp pdac3 pdac2 pdac1 pdac0 low low
+ high low vpre high out_acq_up cp
Xacq_down vdd 0 low high high low vbpcp vbncp pdac3 pdac2 pdac1 pdac0 low low
+ high low vpre high out_acq_down cp

* Help the operating point
* ff_m40c finds no operating point with 1 TOhm shunts. The 10 GOhm shunts add at most
* 45 pA to a probe, which the bench takes off. Each code starts from gmin stepping, because
* a first Newton attempt from the last code rarely converges.
.options rshunt=1e10 noopiter

.save i(vsense_up) i(vsense_down) i(vsense_acq_up) i(vsense_acq_down) v(control) v(pdac3) v(pdac2) v(pdac1) v(pdac0)
* Sweep VCTRL across the window in 25 mV steps inside, the code outside
.dc Vcontrol 0.2 0.45 0.025 Vcode 0 15 1
.end
