moth-inject tracking loop, behavioural model

* supply and its ripple
VDD vdd 0 SIN({vdd} {ripple_v} {ripple_hz} 0 0 0)

* reference, after the reference path
Nref 0 refp refd refmodel
.model refmodel refgen period={1/fref_hz} first={ref_first} refd={refd_delay} step={ref_step}
+ step_at={step_at} vnominal={vdd}

* static controls
VINJ inj_en 0 {vdd}
VACQ acq 0 0
VPRESET preset 0 0
VPRE vpre 0 {vctrl_start}
VEN cp_en 0 {vdd}

* oscillator, divider and select
Nosc vdd 0 refp sel vctrl p0 p1 p2 p3 n0 n1 n2 n3 clkout pf fx oscmodel
.model oscmodel osc f0={ndiv*fref_hz} flo={band_lo} fpreset={band_preset} fhi={band_hi}
+ vlo={band_vlo} vpreset={band_vpreset} vhi={band_vhi}
+ ks={ks} vnominal={vdd} mux={mux} muxslope={mux_slope} clkbuf={clkbuf_delay} start={phase_start} outputs={outputs}
Ndiv vdd 0 pf fx inj_en sel selb div divmodel
.model divmodel divider n={ndiv} f0={ndiv*fref_hz} start={phase_start} mux={mux} flop={div_flop}
+ gate={sel_gate} vnominal={vdd}

* tracking loop
Npfd vdd 0 refd div up upb dn dnb pfdmodel
.model pfdmodel pfd reset={pfd_reset} vnominal={vdd}
Ncp vdd 0 up dn acq preset vpre cp_en vctrl cpmodel
.model cpmodel cp iup={icp_up} idn={icp_dn} iacq_up={iacq} iacq_dn={iacq} leak={pump_leak} vnominal={vdd}
Nlpf 0 vctrl zero acq lpfmodel
.model lpfmodel lpf c1={c1} c2={c2} r1={r1} ron={ron} vnominal={vdd}

.ic v(vctrl)={vctrl_start} v(zero)={vctrl_start}
.options method=gear reltol=1e-5 abstol=1e-15 chgtol=1e-20 vntol=1e-9
.save v(refd) v(div) v(refp) v(clkout) v(vctrl) v(sel) v(pf) v(up) v(dn)
.tran 1p {stop_time} 0 {max_step} uic
.end
