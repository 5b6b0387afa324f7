Injected edge and REFD edge with charge kicks
.include header.spice
.include cells.spice
.include probe.spice
.include benches/noise_edge_circuit.sp
.include edge.spice

.param step=1p

* The kit cells' parasitic resistors make trap ring, as in the delay line sweep.
.options abstol=1e-10 method=gear
.save v(refin) v(refp) v(refn) v(refd) v(outp) v(outn) v(refbar) v(balance1) v(balancea)
+ v(balanceb) v(balancec) v(passed) v(split) v(phasepassed) v(phase) v(ckb) v(ckd) v(master)
+ v(masterb) v(slave) v(q) v(linea) v(lineb) v(linec) v(reset1) v(reset2) v(reset3) v(reset4)
+ v(reset5) v(reset6) v(reset7) v(reset8) v(reset9) v(resetb)
.tran 0.5p {start+(cycles+0.5)*tref} 0 {step} uic
.end
