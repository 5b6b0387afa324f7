* Charge pump pulses into the loop filter
.include header.spice
.include cells.spice

.param vpre=0.325 vstart=0.45 edge=10p acq=0
.param pdac3=1 pdac2=0 pdac1=0 pdac0=0
.param tpreset=2n tup=3n tdown=4n tboth=5n tquiet=6n window=1n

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

* Pulse UP and DN 20 ps wide at half swing
* Each line and its complement come from an INVx2 fed by opposite ramps, as from a PFD.
Vup_in up_in 0 pwl(0 {vdd} {tup} {vdd} {tup+edge} 0 {tup+2*edge} 0 {tup+3*edge} {vdd}
+ {tboth} {vdd} {tboth+edge} 0 {tboth+2*edge} 0 {tboth+3*edge} {vdd})
Vupb_in upb_in 0 pwl(0 0 {tup} 0 {tup+edge} {vdd} {tup+2*edge} {vdd} {tup+3*edge} 0
+ {tboth} 0 {tboth+edge} {vdd} {tboth+2*edge} {vdd} {tboth+3*edge} 0)
Vdn_in dn_in 0 pwl(0 {vdd} {tdown} {vdd} {tdown+edge} 0 {tdown+2*edge} 0 {tdown+3*edge} {vdd}
+ {tboth} {vdd} {tboth+edge} 0 {tboth+2*edge} 0 {tboth+3*edge} {vdd})
Vdnb_in dnb_in 0 pwl(0 0 {tdown} 0 {tdown+edge} {vdd} {tdown+2*edge} {vdd} {tdown+3*edge} 0
+ {tboth} 0 {tboth+edge} {vdd} {tboth+2*edge} {vdd} {tboth+3*edge} 0)
Xup_inverter 0 vdd up_in up INVx2_ASAP7_75t_R
Xupb_inverter 0 vdd upb_in upb INVx2_ASAP7_75t_R
Xdn_inverter 0 vdd dn_in dn INVx2_ASAP7_75t_R
Xdnb_inverter 0 vdd dnb_in dnb INVx2_ASAP7_75t_R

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
.options vntol=1e-5 abstol=1e-10

* Measure preset settling
.meas tran vctrl_preset find v(vctrl) at={tpreset}

* Measure the pulse widths at the pump
.meas tran up_width trig v(up) val={vdd/2} rise=1 targ v(up) val={vdd/2} fall=1
.meas tran dn_width trig v(dn) val={vdd/2} rise=1 targ v(dn) val={vdd/2} fall=1

* Measure the charge in each window
.meas tran q_up integ i(vsense) from={tup-0.1n} to={tup-0.1n+window}
.meas tran q_down integ i(vsense) from={tdown-0.1n} to={tdown-0.1n+window}
.meas tran q_both integ i(vsense) from={tboth-0.1n} to={tboth-0.1n+window}
.meas tran q_quiet integ i(vsense) from={tquiet-0.1n} to={tquiet-0.1n+window}

* Measure the pump's supply current at rest
.meas tran pump_current avg i(vpump_supply) from={tquiet-0.1n} to={tquiet-0.1n+window}

.save v(vctrl) v(up) v(upb) v(dn) v(dnb) i(vsense) i(vpump_supply) v(xpump.dump) v(xpump.down_gate) v(xfilter.zero)
.tran 0.5p {tquiet-0.1n+window}
.end
