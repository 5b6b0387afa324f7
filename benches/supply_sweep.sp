SEL through a DC sweep of the supply with the ring latched
.include header.spice
.include cells.spice
.include circuits/divider.sp

.param mout_level=0 sweep_step=5m

* one supply for the IP and its stimuli, swept from 0 V to vdd
Vsupply vdd 0 0

* latched ring phases, each through a kit inverter
* Both outputs of a stage sit at one level, low and high in turn round the ring, as the start-up
* bench holds them before FORCE.
Xp0 0 vdd vdd p0 INVx2_ASAP7_75t_R
Xn0 0 vdd vdd n0 INVx2_ASAP7_75t_R
Xp1 0 vdd 0 p1 INVx2_ASAP7_75t_R
Xn1 0 vdd 0 n1 INVx2_ASAP7_75t_R
Xp2 0 vdd vdd p2 INVx2_ASAP7_75t_R
Xn2 0 vdd vdd n2 INVx2_ASAP7_75t_R
Xp3 0 vdd 0 p3 INVx2_ASAP7_75t_R
Xn3 0 vdd 0 n3 INVx2_ASAP7_75t_R

* MOUT, INJ_EN, SKIP and FORCE through kit inverters
* The divider's dynamic nodes have no DC solution, so MOUT is driven at either level instead.
Emout moutsrc 0 vdd 0 {1-mout_level}
Xmout 0 vdd moutsrc mout INVx2_ASAP7_75t_R
Xinjen 0 vdd vdd injen INVx2_ASAP7_75t_R
Xskip 0 vdd vdd skip INVx2_ASAP7_75t_R
Xforce 0 vdd vdd force INVx2_ASAP7_75t_R

* select generator, loaded by the PFD input on DIV
Xselgen vdd 0 p0 p1 p2 p3 n0 n1 n2 n3 mout injen skip force sel selb div selgen
Xdivload 0 vdd div divload INVx2_ASAP7_75t_R

* Each point starts from the one below it, which is the limit of a very slow ramp, where the
* power-up capacitors hold nothing.
.options abstol=1e-10 vntol=1e-5
.save v(vdd) v(sel) v(selb) v(xselgen.busy) v(xselgen.clear) v(xselgen.direct) v(xselgen.forced)
+ v(xselgen.armed)
.dc Vsupply 0 {vdd} {sweep_step}
.meas dc sel_peak_v max v(sel)
.meas dc sel_top_v find v(sel) at={vdd}
.meas dc selb_top_v find v(selb) at={vdd}
.end
