Control voltage noise in tracking
.include header.spice
.include cells.spice
.include pump.spice
.include sweeps.spice

.param vc=0.325

* supplies
Vsupply vdd 0 {vdd}
Vstimulus stimulus 0 {vdd}

* reference current and static levels through kit inverters
Ireference vdd iref 10u
Xhigh 0 stimulus 0 high INVx2_ASAP7_75t_R
Xlow 0 stimulus stimulus low INVx2_ASAP7_75t_R
Vpreset vpre 0 {vc}

* bias and filter
Xbias vdd 0 iref vctrl high vbp vbn vbpcp vbncp bias
Xlpf vdd 0 vctrl low lpf

* The control node is held at the lock point, so the sensed current is the short-circuit noise
* of the pump with both switches on, the filter switch and the pump's bias.
Vforce vctrl 0 {vc} ac 1
Hsense sense 0 Vforce 1

* Shunt every node by 10 GOhm for the operating point
* With the 8-fin steering switches, ff_m40c found no operating point at 1 TOhm (the pump's
* preset inverter). The shunts move the sensed noise by under 0.1 % at tt_25c and ss_125c.
.options abstol=1e-10 vntol=1e-5 itl1=1000 rshunt=1e10
.end
