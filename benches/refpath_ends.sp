* Reference path at three delay line codes
.include header.spice
.include cells.spice

.param tref=1n
.param edge=15p
.param start={2*tref}
.param settle={0.45*tref}
.param step_limit=1p
.param switch1={start-settle+tref} switch2={start-settle+2*tref}

* Each bit of the codes of the first, second and third measured cycle, set from the bench
.param b0a=0 b0b=0 b0c=0 b1a=0 b1b=0 b1c=0 b2a=0 b2b=0 b2c=0
.param b3a=0 b3b=0 b3c=0 b4a=0 b4b=0 b4c=0 b5a=0 b5b=0 b5c=0

* supplies
Vsupply vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}

* reference through a kit inverter
* One cycle runs ahead of the measured ones, so the flip-flop copy has been reset once.
Vref ref_source 0 pulse({vdd} 0 {start-tref} {edge} {edge} {tref/2-edge} {tref})
Xrefbuffer 0 vdd ref_source refin INVx2_ASAP7_75t_R

* code, each bit through a kit inverter
* Codes change just after REF falls, as in the sweep, so the code lines settle before the next rise.
Vt0 t0_source 0 pwl(0 {(1-b0a)*vdd} {switch1} {(1-b0a)*vdd} {switch1+edge} {(1-b0b)*vdd}
+ {switch2} {(1-b0b)*vdd} {switch2+edge} {(1-b0c)*vdd})
Vt1 t1_source 0 pwl(0 {(1-b1a)*vdd} {switch1} {(1-b1a)*vdd} {switch1+edge} {(1-b1b)*vdd}
+ {switch2} {(1-b1b)*vdd} {switch2+edge} {(1-b1c)*vdd})
Vt2 t2_source 0 pwl(0 {(1-b2a)*vdd} {switch1} {(1-b2a)*vdd} {switch1+edge} {(1-b2b)*vdd}
+ {switch2} {(1-b2b)*vdd} {switch2+edge} {(1-b2c)*vdd})
Vt3 t3_source 0 pwl(0 {(1-b3a)*vdd} {switch1} {(1-b3a)*vdd} {switch1+edge} {(1-b3b)*vdd}
+ {switch2} {(1-b3b)*vdd} {switch2+edge} {(1-b3c)*vdd})
Vt4 t4_source 0 pwl(0 {(1-b4a)*vdd} {switch1} {(1-b4a)*vdd} {switch1+edge} {(1-b4b)*vdd}
+ {switch2} {(1-b4b)*vdd} {switch2+edge} {(1-b4c)*vdd})
Vt5 t5_source 0 pwl(0 {(1-b5a)*vdd} {switch1} {(1-b5a)*vdd} {switch1+edge} {(1-b5b)*vdd}
+ {switch2} {(1-b5b)*vdd} {switch2+edge} {(1-b5c)*vdd})
Xt0 0 vdd t0_source t0 INVx2_ASAP7_75t_R
Xt1 0 vdd t1_source t1 INVx2_ASAP7_75t_R
Xt2 0 vdd t2_source t2 INVx2_ASAP7_75t_R
Xt3 0 vdd t3_source t3 INVx2_ASAP7_75t_R
Xt4 0 vdd t4_source t4 INVx2_ASAP7_75t_R
Xt5 0 vdd t5_source t5 INVx2_ASAP7_75t_R

Xdut vdd_dut 0 refin t5 t4 t3 t2 t1 t0 refp refn refd refpath

* multiplexer REF inputs, as the gates of inj_mux
Nmuxrefpn 0 refp 0 0 nmos_lvt nfin=8
Nmuxrefpp vdd refp vdd vdd pmos_lvt nfin=8
Nmuxrefnn 0 refn 0 0 nmos_lvt nfin=8
Nmuxrefnp vdd refn vdd vdd pmos_lvt nfin=8

* detector inputs
Xrefpload 0 vdd refp refp_load INVx2_ASAP7_75t_R
Xrefnload 0 vdd refn refn_load INVx2_ASAP7_75t_R
Xrefdload 0 vdd refd refd_load INVx2_ASAP7_75t_R

* The kit cells' micro-ohm parasitic resistors stall Newton at the default abstol and make
* trap ring. The devices give no truncation error, so the step limit alone sets the timing error.
.options abstol=1e-10 method=gear
.save v(refin) v(refp) v(refn) v(refd)
.tran 0.5p {start+3.5*tref} 0 {step_limit} uic
.end
