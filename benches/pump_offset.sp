* PFD and charge pump at lock
.include header.spice
.include cells.spice

.param vpre=0.325 vstart=0.45 edge=10p acq=0
.param pdac3=1 pdac2=0 pdac1=0 pdac0=0
.param tpreset=2n tfirst=4n period={1/fref_hz} divhigh=0.5n cycles=20 judged=6 tstep=0.5p

* Supply
Vsupply vdd 0 {vdd}

* Bias the pump from the bias block on the loop's own VCTRL, as in the core
Ireference vdd iref 10u
Xbias vdd 0 iref vctrl en vbp vbn vbpcp vbncp bias

* Drive the controls through kit cells
Ven_in en_in 0 {vdd}
Vacq_in acq_in 0 {acq*vdd}
Vpreset_in preset_in 0 pwl(0 {vdd} {tpreset} {vdd} {tpreset+edge} 0)
Xen_buffer 0 vdd en_in en BUFx2_ASAP7_75t_R
Xacq_buffer 0 vdd acq_in acq BUFx2_ASAP7_75t_R
Xpreset_buffer 0 vdd preset_in preset BUFx2_ASAP7_75t_R

* Hold the code and the calibration lines through kit inverters
* Each source gives the inverse of its line, and the inverter restores it.
Vpdac3_in pdac3_in 0 {(1-pdac3)*vdd}
Vpdac2_in pdac2_in 0 {(1-pdac2)*vdd}
Vpdac1_in pdac1_in 0 {(1-pdac1)*vdd}
Vpdac0_in pdac0_in 0 {(1-pdac0)*vdd}
Xpdac3 0 vdd pdac3_in pdac3 INVx2_ASAP7_75t_R
Xpdac2 0 vdd pdac2_in pdac2 INVx2_ASAP7_75t_R
Xpdac1 0 vdd pdac1_in pdac1 INVx2_ASAP7_75t_R
Xpdac0 0 vdd pdac0_in pdac0 INVx2_ASAP7_75t_R
Xgcal_low 0 vdd vdd gcal_low INVx2_ASAP7_75t_R

* Give REF and DIV the same rising edges every REF period
* The sources feed kit inverters, so they are inverted. DIV is a 0.5 ns pulse as selgen's is.
Vref_in ref_in 0 pulse({vdd} 0 {tfirst} {edge} {edge} {period/2} {period})
Vdiv_in div_in 0 pulse({vdd} 0 {tfirst} {edge} {edge} {divhigh} {period})
Xref_buffer 0 vdd ref_in ref INVx2_ASAP7_75t_R
Xdiv_buffer 0 vdd div_in div INVx2_ASAP7_75t_R
Xpfd vdd 0 ref div up upb dn dnb pfd

* Pump into the filter through a current probe
Vpreset vpre 0 {vpre}
Vpump_supply pump_vdd 0 {vdd}
Xpump pump_vdd 0 up upb dn dnb vbpcp vbncp pdac3 pdac2 pdac1 pdac0 gcal_low gcal_low
+ acq preset vpre en pump cp
Vsense pump vctrl 0
Xfilter vdd 0 vctrl acq lpf

* Start away from the preset voltage
.ic v(vctrl)={vstart} v(pump)={vstart} v(xfilter.zero)={vstart}

* Help the operating point
* The ff_m40c operating point fails without 10 GOhm shunts and extra iterations. The shunt
* at the probe moves a window charge by less than 0.0001 fC.
.nodeset v(vbncp)=0.36 v(vbpcp)={vdd-0.38}
.options itl1=1000 rshunt=1e10

* Relax the absolute tolerances
* The default 1 uV and 1 pA stall the step at 1 fs on the kit cells' parasitic nodes.
.options vntol=1e-5 abstol=1e-10 method=gear

* Measure the net charge over the last periods
* The pump's matching loop rings for about 30 ns after the preset, so the first periods are left out.
.param tend={tfirst+(cycles-0.5)*period}
.meas tran q_net integ i(vsense) from={tend-judged*period} to={tend}
.meas tran vctrl_end find v(vctrl) at={tend}
.save v(vctrl) i(vsense) v(up) v(dn)
* Start from 0 V, because ff_m40c finds no operating point with the PFD's inverters in the deck
.tran {tstep} {tend} uic
.end
