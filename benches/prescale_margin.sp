Prescaler count of a kit-driven clock above the ring's speed
.include header.spice
.include cells.spice

.param freq=8.8e9 tref=3.2n lead=0.8n gap=1.6n gates=2 step=1p
* The run ends 51 ps before the next gate would open, off the step grid, because a stop on a
* whole number of steps collapsed the last time step at ss_125c.
.param tstop={lead+gates*(tref+gap)-51p}

* supplies, the prescaler apart
Vsupply vdd 0 {vdd}
Vcount vdd vddcount 0
Vstimulus stimulus 0 {vdd}

* clock through two kit inverters
Vclock clock_source 0 PULSE(0 {vdd} {0.5/freq} 10p 10p {0.5/freq-10p} {1/freq})
Xclock_first 0 stimulus clock_source clock_inverted INVx2_ASAP7_75t_R
Xclock_second 0 stimulus clock_inverted ck INVx2_ASAP7_75t_R

* gates as in the ring deck
Venable enable_source 0 PULSE(0 {vdd} {lead} 15p 15p {tref-15p} {tref+gap})
Xenable_first 0 stimulus enable_source enable_inverted INVx2_ASAP7_75t_R
Xenable_second 0 stimulus enable_inverted cnt_en INVx2_ASAP7_75t_R

* prescaler and its logic loads
Xprescale vddcount 0 ck cnt_en 0 q3 q2 q1 q0 carry prescale
Xload_q3 0 stimulus q3 load_q3 INVx2_ASAP7_75t_R
Xload_q2 0 stimulus q2 load_q2 INVx2_ASAP7_75t_R
Xload_q1 0 stimulus q1 load_q1 INVx2_ASAP7_75t_R
Xload_q0 0 stimulus q0 load_q0 INVx2_ASAP7_75t_R
Xload_carry 0 stimulus carry load_carry INVx2_ASAP7_75t_R

* Loosen abstol and vntol, because the kit cells stall Newton at the defaults.
.options method=trap abstol=1e-10 vntol=1e-5 itl1=1000
.save v(ck) v(cnt_en) v(q3) v(q2) v(q1) v(q0) v(carry) i(vcount)
* Start from 0 V (uic), because at ff_m40c Newton finds no operating point for the latches and
* kit cells with the clock source at 0 V. The latches settle to a word during the lead.
.tran {step} {tstop} 0 {step} uic
.end
