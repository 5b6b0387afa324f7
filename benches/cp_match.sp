* Charge pump static currents
.include header.spice
.include cells.spice

.param vpre=0.325

* Supply
Vsupply vdd 0 {vdd}

* Bias the pump from unit diodes
Ibias_n vdd vbncp 5u
Nbias_n vbncp vbncp 0 0 nmos_rvt nfin=2
Ibias_p vbpcp 0 5u
Nbias_p vbpcp vbpcp vdd vdd pmos_rvt nfin=2

* Drive the logic levels through kit cells
Vhigh drive_high 0 {vdd}
Vlow drive_low 0 0
Xhigh_buffer 0 vdd drive_high high BUFx2_ASAP7_75t_R
Xhigh_inverter 0 vdd drive_high highb INVx2_ASAP7_75t_R
Xlow_buffer 0 vdd drive_low low BUFx2_ASAP7_75t_R
Xlow_inverter 0 vdd drive_low lowb INVx2_ASAP7_75t_R

* Hold every output at the swept control voltage
Vpreset vpre 0 {vpre}
Vcontrol control 0 0.325
Vsense_up control out_up 0
Vsense_down control out_down 0
Vsense_both control out_both 0
Vsense_acq_up control out_acq_up 0
Vsense_acq_down control out_acq_down 0
Vsense_off control out_off 0

* Set one pump in each state
Xup vdd 0 high highb low lowb vbpcp vbncp low low vpre high out_up cp
Xdown vdd 0 low lowb high highb vbpcp vbncp low low vpre high out_down cp
Xboth vdd 0 high highb high highb vbpcp vbncp low low vpre high out_both cp
Xacq_up vdd 0 high highb low lowb vbpcp vbncp high low vpre high out_acq_up cp
Xacq_down vdd 0 low lowb high highb vbpcp vbncp high low vpre high out_acq_down cp
Xoff vdd 0 high highb low lowb vbpcp vbncp low low vpre low out_off cp

* Help the operating point
* The ff_m40c operating point fails without the 1 TOhm shunts and extra iterations.
.nodeset v(vbncp)=0.36 v(vbpcp)={vdd-0.38}
.options itl1=1000 rshunt=1e12

.save i(vsense_up) i(vsense_down) i(vsense_both) i(vsense_acq_up) i(vsense_acq_down) i(vsense_off) i(vsupply) v(xup.dump) v(xup.down_gate) v(xup.replica) v(xdown.dump)
.dc Vcontrol 0.2 0.45 0.025
.end
