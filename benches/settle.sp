moth-inject settling run, transistor loop blocks around the model oscillator and divider
.include header.spice
.include cells.spice
.include blocks.spice

* run timing, moved while the run is paused
.param ref_delay=1 ref_width={0.5/fref_hz-15p} start_time=1 inject_time=1 vpre=0.325 max_step=2p
.param stop_time=300n

* supplies
VDD vdd 0 {vdd}
VSTIMULUS stimulus 0 {vdd}

* reference clock through kit inverters, held low until ref_delay
VREF ref_source 0 PULSE(0 {vdd} {ref_delay} 15p 15p {ref_width} {1/fref_hz})
xref_first 0 stimulus ref_source ref_inverted INVx2_ASAP7_75t_R
xref_second 0 stimulus ref_inverted refin INVx2_ASAP7_75t_R

* static code levels
xhigh 0 stimulus 0 high INVx2_ASAP7_75t_R
xlow 0 stimulus stimulus low INVx2_ASAP7_75t_R

* Preset falls and the pump switches on at start_time
VSTART start_source 0 PULSE(0 {vdd} {start_time} 15p 15p 1 2)
xpreset 0 stimulus start_source preset INVx2_ASAP7_75t_R
xstart 0 stimulus preset start INVx2_ASAP7_75t_R

* injection enable
VINJECT inject_source 0 PULSE(0 {vdd} {inject_time} 15p 15p 1 2)
xinject_first 0 stimulus inject_source inject_inverted INVx2_ASAP7_75t_R
xinject 0 stimulus inject_inverted inject INVx2_ASAP7_75t_R

* bias inputs and the preset level, which reaches the pump through 200 Ohm as in the loop deck
IREF vdd iref 10u
VPRE vpre_source 0 {vpre}
RPRE vpre_source vpre 200

* transistor blocks
xbias vdd 0 iref vctrl high vbp vbn vbpcp vbncp bias
xpfd vdd 0 refd div up upb dn dnb pfd
xlpf vdd 0 vctrl low lpf

* model oscillator and divider
Nosc vdd 0 refp sel vctrl p0 p1 p2 p3 n0 n1 n2 n3 clkout pf fx oscmodel
Ndiv vdd 0 pf fx inject sel selb div divmodel

.ic v(vctrl)={vpre} v(xlpf.zero)={vpre}
* Resolve the model's phase with gear and a tight relative tolerance, as the model deck does. Its
* injection acts over the 2 ps of the REFP crossing, where coarser steps move the settled error
* by picoseconds.
.options method=gear reltol=1e-4
.save v(refp) v(refd) v(div) v(vctrl) v(xlpf.zero) v(up) v(dn) v(pf) v(fx) v(sel) v(start) v(inject)
+ v(xcp.down_gate) v(vbpcp) v(vbncp)
* Start from zero (uic), because the pump's and the reference path's dynamic nodes leave no
* operating point.
.tran 0.5p {stop_time} 0 {max_step} uic
.end
