* Bias, model
.subckt bias_model VDD VSS IREF VCTRL EN VBP VBN VBPCP VBNCP
.func level(x) {0.5*(1+tanh((x-0.5*V(VDD,VSS))/0.02))}

* reference input
RIREF IREF VSS 20k

* The phase-model ring reads its control voltage from VBN.
BVBN VBN VSS V = V(VCTRL,VSS)
BVBP VBP VSS V = V(VDD,VSS)-V(VCTRL,VSS)

* pump mirror gates, diode devices carrying a quarter of the pump current
NMNCP VBNCP VBNCP VSS VSS nmos_rvt nfin=2
Bncp VDD VBNCP I = {0.25e-6*pump_ua}*level(V(EN,VSS))
NMPCP VBPCP VBPCP VDD VDD pmos_rvt nfin=2
Bpcp VBPCP VSS I = {0.25e-6*pump_ua}*level(V(EN,VSS))
.ends
