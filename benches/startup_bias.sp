Bias at the start of the ramp
.include header.spice
.include cells.spice

.param iref_start=5u control=0.325

Vsupply vdd 0 {vdd}
Vstimulus stimulus 0 {vdd}
Ireference vdd iref {iref_start}
Xenable 0 stimulus 0 en INVx2_ASAP7_75t_R
Vcontrol vctrl 0 {control}
Xbias vdd 0 iref vctrl en vbp vbn vbpcp vbncp bias

* A short transient from the operating point writes every node into the raw file.
.options abstol=1e-10 vntol=1e-5
.tran 1p 2p
.end
