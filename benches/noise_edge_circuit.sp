* Reference path and injection mux with the injected edge selected

.param bit4=0 bit3=0 bit2=0 bit1=0 bit0=0 vbp=0.4 vbn=0.3
.param tref=1n edge=15p start=2n cycles=3

* supplies, and the ring's bias levels at the lock point held by sources
Vsupply vdd 0 {vdd}
Vbp vbp 0 {vbp} ac 1
Vbn vbn 0 {vbn}

* Drive the reference from a source with 15 ps edges, one cycle ahead so the flip-flop copy has
* been reset. A kit inverter here stopped the 3 ps kick run with "Timestep too small". The 1 Ohm
* lets the noise runs hold REFIN at its level in the edge.
Vref ref_source 0 pulse(0 {vdd} {start-tref} {edge} {edge} {tref/2-edge} {tref})
Rref ref_source refin 1

* Hold the codes and select levels with sources, because each kit cell's fifty parasitic
* resistors slowed the kick run and the noise runs by a third.
* mid trim code
Vt5 t5 0 {vdd}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

* band code
Vb4 b4 0 {bit4*vdd}
Vb3 b3 0 {bit3*vdd}
Vb2 b2 0 {bit2*vdd}
Vb1 b1 0 {bit1*vdd}
Vb0 b0 0 {bit0*vdd}

* select held open, feedback held still
Vsel sel 0 {vdd}
Vselb selb 0 0
Vfbp fbp 0 0
Vfbn fbn 0 {vdd}

* reference path with its switching nets brought out, and the mux
Xrefpath vdd 0 refin t5 t4 t3 t2 t1 t0 refp refn refd refbar balance1 balancea balanceb balancec
+ passed split phasepassed phase ckb ckd master masterb slave q linea lineb linec reset1 reset2
+ reset3 reset4 reset5 reset6 reset7 reset8 reset9 resetb refpath_probe
Xmux vdd 0 fbp fbn refp refn sel selb outp outn vbp vbn b4 b3 b2 b1 b0 inj_mux

* detector inputs on the reference path, the device pair of a kit INVx2 as in the mux bench
Nrefpload_n refp_load refp 0 0 nmos_rvt nfin=6
Nrefpload_p refp_load refp vdd vdd pmos_rvt nfin=6
Nrefnload_n refn_load refn 0 0 nmos_rvt nfin=6
Nrefnload_p refn_load refn vdd vdd pmos_rvt nfin=6
Nrefdload_n refd_load refd 0 0 nmos_rvt nfin=6
Nrefdload_p refd_load refd vdd vdd pmos_rvt nfin=6

* next ring stage's input and the ring deck's phase loads on the mux outputs
Nnext_pp next_p outp vdd vdd pmos_lvt nfin=8
Nnext_pn next_p outp 0 0 nmos_lvt nfin=8
Nnext_np next_n outn vdd vdd pmos_lvt nfin=8
Nnext_nn next_n outn 0 0 nmos_lvt nfin=8
.param fanout_p=9 fanout_n=8
Nload_pp load_p outp vdd vdd pmos_slvt nfin={fanout_p}
Nload_pn load_p outp 0 0 nmos_slvt nfin={fanout_n}
Nload_np load_n outn vdd vdd pmos_slvt nfin={fanout_p}
Nload_nn load_n outn 0 0 nmos_slvt nfin={fanout_n}
