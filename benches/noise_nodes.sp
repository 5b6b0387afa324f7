Ring node noise at bias points of the cycle
.include header.spice
.include cells.spice
.include circuits/ring.sp
.include sweeps.spice

.param bit4=0 bit3=0 bit2=0 bit1=0 bit0=0 vc=0.325

* supplies and control voltage
Vsupply vdd 0 {vdd}
Vstimulus stimulus 0 {vdd}
Vcontrol vctrl 0 {vc} ac 1

* reference current and enable
Ireference vdd iref 10u
Xenable 0 stimulus 0 en INVx2_ASAP7_75t_R

* band code through kit inverters
Vb4 b4_in 0 {(1-bit4)*vdd}
Vb3 b3_in 0 {(1-bit3)*vdd}
Vb2 b2_in 0 {(1-bit2)*vdd}
Vb1 b1_in 0 {(1-bit1)*vdd}
Vb0 b0_in 0 {(1-bit0)*vdd}
Xb4 0 stimulus b4_in b4 INVx2_ASAP7_75t_R
Xb3 0 stimulus b3_in b3 INVx2_ASAP7_75t_R
Xb2 0 stimulus b2_in b2 INVx2_ASAP7_75t_R
Xb1 0 stimulus b1_in b1 INVx2_ASAP7_75t_R
Xb0 0 stimulus b0_in b0 INVx2_ASAP7_75t_R

* select held low, reference held still
Xsel 0 stimulus stimulus sel INVx2_ASAP7_75t_R
Xselb 0 stimulus 0 selb INVx2_ASAP7_75t_R
Xrefp 0 stimulus stimulus refp INVx2_ASAP7_75t_R
Xrefn 0 stimulus 0 refn INVx2_ASAP7_75t_R

* bias, ring and output buffer
Xbias vdd 0 iref vctrl en vbp vbn vbpcp vbncp bias
Xring vdd 0 refp refn sel selb vbp vbn b4 b3 b2 b1 b0 p0 p1 p2 p3 n0 n1 n2 n3 ring
Xclkbuf vdd 0 n0 clkout clkbuf

* Each output is held at its level in the cycle by a source, and a noiseless current-controlled
* source turns the short-circuit noise current into that node into a voltage (1 V per A).
Vforce_p0 p0 0 0.35
Vforce_p1 p1 0 0.35
Vforce_p2 p2 0 0.35
Vforce_p3 p3 0 0.35
Vforce_n0 n0 0 0.35
Vforce_n1 n1 0 0.35
Vforce_n2 n2 0 0.35
Vforce_n3 n3 0 0.35
Vforce_clkout clkout 0 0.35
Hsense_p0 sense_p0 0 Vforce_p0 1
Hsense_p1 sense_p1 0 Vforce_p1 1
Hsense_p2 sense_p2 0 Vforce_p2 1
Hsense_p3 sense_p3 0 Vforce_p3 1
Hsense_n0 sense_n0 0 Vforce_n0 1
Hsense_n1 sense_n1 0 Vforce_n1 1
Hsense_n2 sense_n2 0 Vforce_n2 1
Hsense_n3 sense_n3 0 Vforce_n3 1
Hsense_clkout sense_clkout 0 Vforce_clkout 1

* sum of the eight ring node currents, so one run a bias point serves every single-node device
Hsum_p0 sum_p0 0 Vforce_p0 1
Hsum_p1 sum_p1 sum_p0 Vforce_p1 1
Hsum_p2 sum_p2 sum_p1 Vforce_p2 1
Hsum_p3 sum_p3 sum_p2 Vforce_p3 1
Hsum_n0 sum_n0 sum_p3 Vforce_n0 1
Hsum_n1 sum_n1 sum_n0 Vforce_n1 1
Hsum_n2 sum_n2 sum_n1 Vforce_n2 1
Hsum_n3 sense_ring sum_n2 Vforce_n3 1

* A 100 GOhm shunt on every node adds 1.6e-31 A^2/Hz, far below the devices, and helps the
* operating points: at ff_m40c in band 16 one CLKOUT bias point found none with 1 TOhm from any
* start. The solver options come with each run (sweeps.spice).
.options abstol=1e-10 vntol=1e-5 rshunt=1e11
.end
