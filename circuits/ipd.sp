* Injection phase detector

* inverter
.subckt ipd_inv VDD VSS A Y
* one fin, the loads are a gate or two
NP Y A VDD VDD pmos_rvt nfin=1
* one fin, matched to the pull-up
NN Y A VSS VSS nmos_rvt nfin=1
.ends ipd_inv

* dummy mux input
.subckt ipd_dummy VDD VSS IN OUT
* The select devices are held on and the starving devices are left out, because ipd has no
* bias port. The input load and the input edge response stay those of inj_mux.
* select switch as in inj_mux
NPS up VSS VDD VDD pmos_lvt nfin=8
* input device as in inj_mux
NPI OUT IN up VDD pmos_lvt nfin=8
* input device as in inj_mux
NNI OUT IN dn VSS nmos_lvt nfin=8
* select switch as in inj_mux
NNS dn VDD VSS VSS nmos_lvt nfin=8
Cup up VSS {cwire*wirescale}
Cdn dn VSS {cwire*wirescale}
.ends ipd_dummy

* transmission gate
.subckt ipd_tg VDD VSS A B ON OFF
* one fin, drives a gate or two
NN A ON B VSS nmos_rvt nfin=1
* one fin, passes the high level
NP A OFF B VDD pmos_rvt nfin=1
.ends ipd_tg

* positive-edge flip-flop
.subckt ipd_dff VDD VSS D CK Q
Xckb VDD VSS CK ckb ipd_inv
Xcki VDD VSS ckb cki ipd_inv
Xmaster VDD VSS D m ckb cki ipd_tg
Xmb VDD VSS m mb ipd_inv
Xmf VDD VSS mb mf ipd_inv
Xmhold VDD VSS mf m cki ckb ipd_tg
Xslave VDD VSS mb s cki ckb ipd_tg
Xq VDD VSS s Q ipd_inv
Xsf VDD VSS Q sf ipd_inv
Xshold VDD VSS sf s ckb cki ipd_tg
Cckb ckb VSS {cwire*wirescale}
Ccki cki VSS {cwire*wirescale}
Cm m VSS {cwire*wirescale}
Cmb mb VSS {cwire*wirescale}
Cmf mf VSS {cwire*wirescale}
Cs s VSS {cwire*wirescale}
Csf sf VSS {cwire*wirescale}
.ends ipd_dff

.subckt ipd VDD VSS FBP FBN REFP REFN REFD DIV CHOP EARLY SLIP

* dummy mux inputs, N side for load balance only
Xfbp VDD VSS FBP fbd ipd_dummy
Xfbn VDD VSS FBN fbn_load ipd_dummy
Xrefp VDD VSS REFP refd_ramp ipd_dummy
Xrefn VDD VSS REFN refn_load ipd_dummy

* sampler clock from a third dummy on REFP
Xckdummy VDD VSS REFP ck_ramp ipd_dummy
* always on, twice a chopper gate for twice its load
NCKTN ck_ramp VDD ck_pass VSS nmos_rvt nfin=2
* always on, twice a chopper gate for twice its load
NCKTP ck_ramp VSS ck_pass VDD pmos_rvt nfin=2
* twice the data buffer for twice its load, so clock and data ramps line up
NCKP clk ck_pass VDD VDD pmos_rvt nfin=4
* twice the data buffer for twice its load
NCKN clk ck_pass VSS VSS nmos_rvt nfin=4
Xclkb VDD VSS clk clkb ipd_inv

* hold CHOP while the sampler evaluates
Xchop_in VDD VSS CHOP chop_l clkb clk ipd_tg
Xchop_b VDD VSS chop_l chop_lb ipd_inv
Xchop VDD VSS chop_lb chop ipd_inv
Xchop_hold VDD VSS chop chop_l clk clkb ipd_tg

* swap the dummy outputs
Xin_fb_p VDD VSS fbd xp chop_lb chop ipd_tg
Xin_ref_m VDD VSS refd_ramp xm chop_lb chop ipd_tg
Xin_ref_p VDD VSS refd_ramp xp chop chop_lb ipd_tg
Xin_fb_m VDD VSS fbd xm chop chop_lb ipd_tg

* buffer both ramps like the clock
* one fin, slow ramps so the sampler decides mid-ramp
NBPP inp xp VDD VDD pmos_rvt nfin=1
* one fin, slow ramps so the sampler decides mid-ramp
NBPN inp xp VSS VSS nmos_rvt nfin=1
* mirror of the other side
NBMP inm xm VDD VDD pmos_rvt nfin=1
* mirror of the other side
NBMN inm xm VSS VSS nmos_rvt nfin=1

* StrongARM sampler
* tail as wide as one input device
NTAIL tail clk VSS VSS nmos_rvt nfin=4
* wide pair integrates the ramp difference quickly
NINP dn inp tail VSS nmos_rvt nfin=4
* wide pair integrates the ramp difference quickly
NINM dp inm tail VSS nmos_rvt nfin=4
* half the pair, regenerates within 10 ps
NLN outn outp dn VSS nmos_rvt nfin=2
* half the pair, regenerates within 10 ps
NLP outp outn dp VSS nmos_rvt nfin=2
* matched to the NMOS latch
NPN outn outp VDD VDD pmos_rvt nfin=2
* matched to the NMOS latch
NPP outp outn VDD VDD pmos_rvt nfin=2
* reset in the REF low half, one fin is ample
NRN outn clk VDD VDD pmos_rvt nfin=1
* reset in the REF low half, one fin is ample
NRP outp clk VDD VDD pmos_rvt nfin=1
* reset in the REF low half, one fin is ample
NRDN dn clk VDD VDD pmos_rvt nfin=1
* reset in the REF low half, one fin is ample
NRDP dp clk VDD VDD pmos_rvt nfin=1

* undo the swap at the outputs
Xset_p VDD VSS outp setb chop_lb chop ipd_tg
Xset_n VDD VSS outn setb chop chop_lb ipd_tg
Xrst_n VDD VSS outn rstb chop_lb chop ipd_tg
Xrst_p VDD VSS outp rstb chop chop_lb ipd_tg

* hold the decision for the REF cycle
* minimum NAND latch, it has a REF cycle to settle
NSA1 q setb VDD VDD pmos_rvt nfin=1
* minimum NAND latch
NSA2 q qb VDD VDD pmos_rvt nfin=1
* minimum NAND latch
NSA3 q setb sa VSS nmos_rvt nfin=1
* minimum NAND latch
NSA4 sa qb VSS VSS nmos_rvt nfin=1
* minimum NAND latch
NSB1 qb rstb VDD VDD pmos_rvt nfin=1
* minimum NAND latch
NSB2 qb q VDD VDD pmos_rvt nfin=1
* minimum NAND latch
NSB3 qb rstb sb VSS nmos_rvt nfin=1
* minimum NAND latch
NSB4 sb q VSS VSS nmos_rvt nfin=1

* drive EARLY to the logic
* one fin, isolates the latch
NEP early_b q VDD VDD pmos_rvt nfin=1
* one fin, isolates the latch
NEN early_b q VSS VSS nmos_rvt nfin=1
* two fins for a logic input and its wire
NOP EARLY early_b VDD VDD pmos_rvt nfin=2
* two fins for a logic input and its wire
NON EARLY early_b VSS VSS nmos_rvt nfin=2

* lock window delays
Xwr1 VDD VSS REFD wr1 ipd_inv
Xwr2 VDD VSS wr1 ck_ref ipd_inv
* one gate of load sets W inside 12 to 26 ps at every corner
NWR_LOAD VSS wr1 VSS VSS nmos_rvt nfin=1
Xwd1 VDD VSS DIV wd1 ipd_inv
Xwd2 VDD VSS wd1 ck_div ipd_inv
* same load as the REFD side
NWD_LOAD VSS wd1 VSS VSS nmos_rvt nfin=1

* sample each edge W after the other
Xdiv_seen VDD VSS DIV ck_ref div_seen ipd_dff
Xref_seen VDD VSS REFD ck_div ref_seen ipd_dff

* flag a missed edge
* two fins for a logic input and its wire
NSL1 SLIP div_seen VDD VDD pmos_rvt nfin=2
* two fins for a logic input and its wire
NSL2 SLIP ref_seen VDD VDD pmos_rvt nfin=2
* two fins, stacked pull-down
NSL3 SLIP div_seen sl VSS nmos_rvt nfin=2
* two fins, stacked pull-down
NSL4 sl ref_seen VSS VSS nmos_rvt nfin=2

* wire loads
Cfbd fbd VSS {cwire*wirescale}
Cfbn_load fbn_load VSS {cwire*wirescale}
Crefd_ramp refd_ramp VSS {cwire*wirescale}
Crefn_load refn_load VSS {cwire*wirescale}
Cck_ramp ck_ramp VSS {cwire*wirescale}
Cck_pass ck_pass VSS {cwire*wirescale}
Cxp xp VSS {cwire*wirescale}
Cxm xm VSS {cwire*wirescale}
Cclk clk VSS {cwire*wirescale}
Cclkb clkb VSS {cwire*wirescale}
Cchop_l chop_l VSS {cwire*wirescale}
Cchop_lb chop_lb VSS {cwire*wirescale}
Cchop chop VSS {cwire*wirescale}
Cinp inp VSS {cwire*wirescale}
Cinm inm VSS {cwire*wirescale}
Ctail tail VSS {cwire*wirescale}
Cdn dn VSS {cwire*wirescale}
Cdp dp VSS {cwire*wirescale}
Coutn outn VSS {cwire*wirescale}
Coutp outp VSS {cwire*wirescale}
Csetb setb VSS {cwire*wirescale}
Crstb rstb VSS {cwire*wirescale}
Cq q VSS {cwire*wirescale}
Cqb qb VSS {cwire*wirescale}
Csa sa VSS {cwire*wirescale}
Csb sb VSS {cwire*wirescale}
Cearly_b early_b VSS {cwire*wirescale}
CEARLY EARLY VSS {cwire*wirescale}
Cwr1 wr1 VSS {cwire*wirescale}
Cck_ref ck_ref VSS {cwire*wirescale}
Cwd1 wd1 VSS {cwire*wirescale}
Cck_div ck_div VSS {cwire*wirescale}
Cdiv_seen div_seen VSS {cwire*wirescale}
Cref_seen ref_seen VSS {cwire*wirescale}
Csl sl VSS {cwire*wirescale}
CSLIP SLIP VSS {cwire*wirescale}
.ends ipd
