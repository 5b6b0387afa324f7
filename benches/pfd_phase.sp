* Phase-frequency detector phase sweep
.include header.spice
.include cells.spice

.param tref={1/fref_hz}
.param edge=15p
.param start={2*tref}
.param high={tref/2}
* DIV is high for 0.5 ns, as selgen's DIV is, so REF's side holds its reset state three times
* as long as DIV's side does
.param divhigh=0.5n
.param error0=-20p error1=-5p error2=-1p error3=0 error4=1p error5=5p error6=20p error7=1n
.param load=0.5f

* supplies
Vsupply vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}

* reference edges on time
Vref ref_source 0 pulse(0 {vdd} {start} {edge} {edge} {high-edge} {tref})
Xrefbuffer 0 vdd ref_source ref BUFx2_ASAP7_75t_R

* divider pulses late by one error a cycle
Vdiv div_source 0 pwl(0 0
+ {start+error0} 0 {start+error0+edge} {vdd} {start+error0+divhigh} {vdd} {start+error0+divhigh+edge} 0
+ {start+1*tref+error1} 0 {start+1*tref+error1+edge} {vdd} {start+1*tref+error1+divhigh} {vdd} {start+1*tref+error1+divhigh+edge} 0
+ {start+2*tref+error2} 0 {start+2*tref+error2+edge} {vdd} {start+2*tref+error2+divhigh} {vdd} {start+2*tref+error2+divhigh+edge} 0
+ {start+3*tref+error3} 0 {start+3*tref+error3+edge} {vdd} {start+3*tref+error3+divhigh} {vdd} {start+3*tref+error3+divhigh+edge} 0
+ {start+4*tref+error4} 0 {start+4*tref+error4+edge} {vdd} {start+4*tref+error4+divhigh} {vdd} {start+4*tref+error4+divhigh+edge} 0
+ {start+5*tref+error5} 0 {start+5*tref+error5+edge} {vdd} {start+5*tref+error5+divhigh} {vdd} {start+5*tref+error5+divhigh+edge} 0
+ {start+6*tref+error6} 0 {start+6*tref+error6+edge} {vdd} {start+6*tref+error6+divhigh} {vdd} {start+6*tref+error6+divhigh+edge} 0
+ {start+7*tref+error7} 0 {start+7*tref+error7+edge} {vdd} {start+7*tref+error7+divhigh} {vdd} {start+7*tref+error7+divhigh+edge} 0)
Xdivbuffer 0 vdd div_source div BUFx2_ASAP7_75t_R

Xdut vdd_dut 0 ref div up upb dn dnb pfd

* pump switch gates
Cup up 0 {load}
Cupb upb 0 {load}
Cdn dn 0 {load}
Cdnb dnb 0 {load}

* The kit cells' micro-ohm parasitic resistors stall Newton at the default abstol and make trap ring.
.options abstol=1e-10 method=gear
.save v(ref) v(div) v(up) v(upb) v(dn) v(dnb) i(vdut)
.tran 0.5p {start+8*tref} 0 0.5p uic
.meas tran dut_current avg i(vdut) from={start} to={start+8*tref}
.end
