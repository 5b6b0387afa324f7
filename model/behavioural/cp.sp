* Charge pump, model
.subckt cp_model VDD VSS UP UPB DN DNB VBPCP VBNCP ACQ PRESET VPRE EN VCTRL
.func level(x) {0.5*(1+tanh((x-0.5*V(VDD,VSS))/0.02))}

* pump current, an eighth in acquisition
Bpump VSS VCTRL I = {pump_ua*1e-6}*level(V(EN,VSS))*(1-0.875*level(V(ACQ,VSS)))
+ *(V(UP,VSS)-V(DN,VSS))/{vdd}

* hold VCTRL at VPRE while PRESET is high
Bpreset VSS VCTRL I = 1m*level(V(PRESET,VSS))*(V(VPRE,VSS)-V(VCTRL,VSS))

* keep VCTRL defined while the operating point ramps its sources
Rleak VCTRL VSS 1e12
.ends
