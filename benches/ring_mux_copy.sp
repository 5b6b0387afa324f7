Injection multiplexer delay on copies
.include header.spice
.include cells.spice

.param bit4=0 bit3=0 bit2=0 bit1=0 bit0=0 control=0.325 period=400p edge=15p

Vsupply vdd 0 {vdd}
Vcontrol vctrl 0 {control}
Ireference vdd iref 10u

* band code and static levels through kit inverters
Vb4 b4_in 0 {(1-bit4)*vdd}
Vb3 b3_in 0 {(1-bit3)*vdd}
Vb2 b2_in 0 {(1-bit2)*vdd}
Vb1 b1_in 0 {(1-bit1)*vdd}
Vb0 b0_in 0 {(1-bit0)*vdd}
Xb4 0 vdd b4_in b4 INVx2_ASAP7_75t_R
Xb3 0 vdd b3_in b3 INVx2_ASAP7_75t_R
Xb2 0 vdd b2_in b2 INVx2_ASAP7_75t_R
Xb1 0 vdd b1_in b1 INVx2_ASAP7_75t_R
Xb0 0 vdd b0_in b0 INVx2_ASAP7_75t_R
Xenable 0 vdd 0 en INVx2_ASAP7_75t_R
Xhigh 0 vdd 0 high INVx2_ASAP7_75t_R
Xlow 0 vdd vdd low INVx2_ASAP7_75t_R

* complementary edges, each through one kit inverter
Vsource_p src_p 0 pulse(0 {vdd} 100p {edge} {edge} {period/2-edge} {period})
Vsource_n src_n 0 pulse({vdd} 0 100p {edge} {edge} {period/2-edge} {period})
Xdrive_p 0 vdd src_n inp INVx2_ASAP7_75t_R
Xdrive_n 0 vdd src_p inn INVx2_ASAP7_75t_R

Xbias vdd 0 iref vctrl en vbp vbn vbpcp vbncp bias

* reference path selected
Xref vdd 0 low high inp inn high low ref_p ref_n vbp vbn b4 b3 b2 b1 b0 inj_mux
Xref_next vdd 0 ref_p ref_n ref_next_p ref_next_n vbp vbn b4 b3 b2 b1 b0 ring_stage

* feedback path selected
Xfb vdd 0 inp inn low high low high fb_p fb_n vbp vbn b4 b3 b2 b1 b0 inj_mux
Xfb_next vdd 0 fb_p fb_n fb_next_p fb_next_n vbp vbn b4 b3 b2 b1 b0 ring_stage

* phase loads, the device pair of a kit INVx2
Nload_refn load_ref ref_p 0 0 nmos_rvt nfin=6
Nload_refp load_ref ref_p vdd vdd pmos_rvt nfin=6
Nload_fbn load_fb fb_p 0 0 nmos_rvt nfin=6
Nload_fbp load_fb fb_p vdd vdd pmos_rvt nfin=6

* delays from the input crossing, both edges of both paths
.meas tran ref_fall trig v(inp) val={vdd/2} rise=2 targ v(ref_p) val={vdd/2} fall=2
.meas tran fb_fall trig v(inp) val={vdd/2} rise=2 targ v(fb_p) val={vdd/2} fall=2
.meas tran ref_rise trig v(inp) val={vdd/2} fall=2 targ v(ref_p) val={vdd/2} rise=2
.meas tran fb_rise trig v(inp) val={vdd/2} fall=2 targ v(fb_p) val={vdd/2} rise=2

* Loosen abstol and vntol, because the kit cells stall Newton at the defaults.
.options method=trap abstol=1e-10 vntol=1e-5 itl1=1000
.save v(inp) v(inn) v(ref_p) v(ref_n) v(fb_p) v(fb_n)
.tran 0.5p 1.1n
.end
