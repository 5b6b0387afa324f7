* Clock buffer driving the tree root
.include header.spice
.include cells.spice

.param freq=4.6875e9
.param period={1/freq}
.param edge=12p
.param start={4*period}
.param cycles=8

* supplies
Vsupply vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}
Vroot vdd_root 0 {vdd}

* ring phase through a kit buffer
Vring ring_source 0 pulse(0 {vdd} {period} {edge} {edge} {period/2-edge} {period})
Xringbuffer 0 vdd ring_source in BUFx2_ASAP7_75t_R

Xdut vdd_dut 0 in out clkbuf

* tree root and tree
Xroot 0 vdd_root out clkout BUFx24_ASAP7_75t_R
Ctree clkout 0 {ctree}

* The kit cells' micro-ohm parasitic resistors stall Newton at the default abstol and make trap ring.
.options abstol=1e-10 method=gear
.save v(in) v(out) v(clkout) i(vdut) i(vroot)
.tran 0.5p {start+cycles*period} 0 0.5p uic
.meas tran rise_time trig v(clkout) val={0.2*vdd} td={start} rise=1 targ v(clkout) val={0.8*vdd} td={start} rise=1
.meas tran fall_time trig v(clkout) val={0.8*vdd} td={start} fall=1 targ v(clkout) val={0.2*vdd} td={start} fall=1
.meas tran delay_rise trig v(in) val={vdd/2} td={start} rise=1 targ v(clkout) val={vdd/2} td={start} rise=1
.meas tran delay_fall trig v(in) val={vdd/2} td={start} fall=1 targ v(clkout) val={vdd/2} td={start} fall=1
.meas tran high_time trig v(clkout) val={vdd/2} td={start} rise=1 targ v(clkout) val={vdd/2} td={start} fall=1
.meas tran out_rise_time trig v(out) val={0.2*vdd} td={start} rise=1 targ v(out) val={0.8*vdd} td={start} rise=1
.meas tran clkout_low min v(clkout) from={start} to={start+cycles*period}
.meas tran clkout_high max v(clkout) from={start} to={start+cycles*period}
.meas tran dut_current avg i(vdut) from={start} to={start+cycles*period}
.meas tran root_current avg i(vroot) from={start} to={start+cycles*period}
.end
