Ring bias operating point
.include header.spice
.include cells.spice

.param vc1=0.325

* bias alone, supplied and enabled as on the ring bench
Vsupply vdd 0 {vdd}
Vcontrol vctrl 0 {vc1}
Ireference vdd iref 10u
Venable enable_in 0 0
Xenable 0 vdd enable_in en INVx2_ASAP7_75t_R
Xbias vdd 0 iref vctrl en vbp vbn vbpcp vbncp bias

* Take the operating point from the first point of a short transient, which writes every node.
.options abstol=1e-10 vntol=1e-5 itl1=1000
.tran 1p 2p
.end
