IPD mux input offset bench

.include header.spice
.include cells.spice

.param shift=0.05 istarve=20u ishape=60u tstep_max=1p
.param tref={1/fref_hz}
.param tedge=15p

* REF path of inj_mux, select held on, NMOS gate offset by a series source
.subckt ipd_mux_path VDD VSS IN OUT VBP VBN shift=0
Nheada headmid VBP VDD VDD pmos_lvt nfin=20
Nheadb head VBP headmid VDD pmos_lvt nfin=20
Ntaila tailmid VBN VSS VSS nmos_lvt nfin=16
Ntailb tail VBN tailmid VSS nmos_lvt nfin=16
Nswp up VSS head VDD pmos_lvt nfin=8
Ninp OUT IN up VDD pmos_lvt nfin=8
Ninn OUT gate dn VSS nmos_lvt nfin=8
Nswn dn VDD tail VSS nmos_lvt nfin=8
Vshift IN gate {shift}
* ring_stage input as the next stage
Nloadp next OUT VDD VDD pmos_rvt nfin=4
Nloadn next OUT VSS VSS nmos_rvt nfin=4
Cheadmid headmid VSS {cwire*wirescale}
Chead head VSS {cwire*wirescale}
Ctailmid tailmid VSS {cwire*wirescale}
Ctail tail VSS {cwire*wirescale}
Cup up VSS {cwire*wirescale}
Cdn dn VSS {cwire*wirescale}
COUT OUT VSS {cwire*wirescale}
Cnext next VSS {cwire*wirescale}
.ends ipd_mux_path

* supplies
Vdd vdd 0 {vdd}

* starving bias from diode stacks like the tails
.subckt ipd_mux_bias VDD VSS VBP VBN current=20u
Ibias_n VDD VBN {current}
Nbias_na VBN VBN bias_nmid VSS nmos_lvt nfin=16
Nbias_nb bias_nmid VBN VSS VSS nmos_lvt nfin=16
Ibias_p VBP VSS {current}
Nbias_pa VBP VBP bias_pmid VDD pmos_lvt nfin=20
Nbias_pb bias_pmid VBP VDD VDD pmos_lvt nfin=20
Cbias_nmid bias_nmid VSS {cwire*wirescale}
Cbias_pmid bias_pmid VSS {cwire*wirescale}
.ends ipd_mux_bias
Xbias vdd 0 vbp vbn ipd_mux_bias current={istarve}
Xbias_shape vdd 0 vbp_shape vbn_shape ipd_mux_bias current={ishape}

* REF edge, then two starved stages for ring-like edges
Vref ref_src 0 PULSE(0 {vdd} 300p {tedge} {tedge} {tref/2-tedge} {tref})
Xref_mid 0 vdd ref_src ref_mid INVx2_ASAP7_75t_R
Xref 0 vdd ref_mid ref_kit INVx2_ASAP7_75t_R
Xshape vdd 0 ref_kit shaped vbp_shape vbn_shape ipd_mux_path shift=0
Xrefp vdd 0 shaped refp vbp_shape vbn_shape ipd_mux_path shift=0

* mux REF path without and with the offset
Xnominal vdd 0 refp out_nominal vbp vbn ipd_mux_path shift=0
Xshifted vdd 0 refp out_shifted vbp vbn ipd_mux_path shift={shift}

.options abstol=1e-9 vntol=1e-5 itl1=1000
.meas tran edge_in_ps trig v(refp) val={0.2*vdd} rise=1 targ v(refp) val={0.8*vdd} rise=1
.meas tran edge_out_ps trig v(out_nominal) val={0.8*vdd} fall=1 targ v(out_nominal) val={0.2*vdd} fall=1
.meas tran delay_nominal trig v(refp) val={vdd/2} rise=1 targ v(out_nominal) val={vdd/2} fall=1
.meas tran delay_shifted trig v(refp) val={vdd/2} rise=1 targ v(out_shifted) val={vdd/2} fall=1
.save v(refp) v(out_nominal) v(out_shifted)
.tran 1p 700p 0 {tstep_max} uic
.end
