* Injection phase detector

* inverter
.subckt ipd_inv VDD VSS A Y
* one fin, the loads are a gate or two
NP Y A VDD VDD pmos_rvt nfin=1
* one fin, matched to the pull-up
NN Y A VSS VSS nmos_rvt nfin=1
.ends ipd_inv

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

* data line, a copy of the sampler delay at code 0
.subckt ipd_line VDD VSS IN OUT
* as the sampler delay's first stage
NAN a IN VSS VSS nmos_slvt nfin=1
NAP a IN VDD VDD pmos_slvt nfin=1
* as the loaded node and its drive
NBN b a VSS VSS nmos_slvt nfin=3
NBP b a VDD VDD pmos_slvt nfin=2
* code varactors held off, 186 fins as bits 4 to 0
NOFF VSS b VSS VDD pmos_slvt nfin=186
* as the last stage
NCN OUT b VSS VSS nmos_slvt nfin=1
NCP OUT b VDD VDD pmos_slvt nfin=1
* the clock driver's gate
NLOADN VSS OUT VSS VSS nmos_rvt nfin=4
NLOADP VDD OUT VDD VDD pmos_rvt nfin=4
Ca a VSS {cwire*wirescale}
Cb b VSS {cwire*wirescale}
Cout OUT VSS {cwire*wirescale}
.ends ipd_line

.subckt ipd VDD VSS P0 N0 REFP REFN REFD DIV SDLY4 SDLY3 SDLY2 SDLY1 SDLY0 EARLY SLIP

* stage-0 input buffers
* The devices and fins of a ring_stage input (pmos_lvt 8, nmos_lvt 8), so P0 and N0 see the
* gate load of one more ring stage. They also keep the sampler's kickback off the ring.
NBPP pb P0 VDD VDD pmos_lvt nfin=8
NBPN pb P0 VSS VSS nmos_lvt nfin=8
NBMP mb N0 VDD VDD pmos_lvt nfin=8
NBMN mb N0 VSS VSS nmos_lvt nfin=8

* data lines
* The P0 line feeds the inm side, so EARLY is high when the delayed REFP comes before P0 falls.
* Each line is a copy of the sampler delay with every code bit off, so the sampler delay at code 0
* tracks the data path over corners and SDLY spans only the mux delay and the sampler's offset.
Xpline VDD VSS pb inm ipd_line
Xmline VDD VSS mb inp ipd_line

* REFN balance load
* one fin, the same gate load as the delay line puts on REFP
NBALN refn_load REFN VSS VSS nmos_slvt nfin=1
NBALP refn_load REFN VDD VDD pmos_slvt nfin=1

* sampler delay, first stage
* one fin keeps the load on REFP small
NLINEAN linea REFP VSS VSS nmos_slvt nfin=1
NLINEAP linea REFP VDD VDD pmos_slvt nfin=1

* code drivers
* The last inverter of each bit scales with its varactors, so the bounce that the varactor charge
* puts on the local code line is the same fraction for every bit.
NCODE0N code0b SDLY0 VSS VSS nmos_rvt nfin=1
NCODE0P code0b SDLY0 VDD VDD pmos_rvt nfin=1
NLOCAL0N local0 code0b VSS VSS nmos_rvt nfin=1
NLOCAL0P local0 code0b VDD VDD pmos_rvt nfin=1
NCODE1N code1b SDLY1 VSS VSS nmos_rvt nfin=1
NCODE1P code1b SDLY1 VDD VDD pmos_rvt nfin=1
NLOCAL1N local1 code1b VSS VSS nmos_rvt nfin=2
NLOCAL1P local1 code1b VDD VDD pmos_rvt nfin=2
NCODE2N code2b SDLY2 VSS VSS nmos_rvt nfin=1
NCODE2P code2b SDLY2 VDD VDD pmos_rvt nfin=1
NLOCAL2N local2 code2b VSS VSS nmos_rvt nfin=4
NLOCAL2P local2 code2b VDD VDD pmos_rvt nfin=4
NCODE3N code3b SDLY3 VSS VSS nmos_rvt nfin=1
NCODE3P code3b SDLY3 VDD VDD pmos_rvt nfin=1
NLOCAL3N local3 code3b VSS VSS nmos_rvt nfin=8
NLOCAL3P local3 code3b VDD VDD pmos_rvt nfin=8
NCODE4N code4b SDLY4 VSS VSS nmos_rvt nfin=1
NCODE4P code4b SDLY4 VDD VDD pmos_rvt nfin=1
NLOCAL4N local4 code4b VSS VSS nmos_rvt nfin=16
NLOCAL4P local4 code4b VDD VDD pmos_rvt nfin=16

* sampler delay, loaded node
* Six fins a code give the widest range that keeps the LSB under 1.5 ps at ss.
* The varactors load only the rising node, where a pmos varactor with its code line high is
* inverted over the first half of the swing. Three fins of pull-down empty the node within the
* REF low phase, because a node left partly charged shortens the next delay.
NLINEBN lineb linea VSS VSS nmos_slvt nfin=3
NLINEBP lineb linea VDD VDD pmos_slvt nfin=2
NLINEB4 local4 lineb local4 VDD pmos_slvt nfin=96
NLINEB3 local3 lineb local3 VDD pmos_slvt nfin=48
NLINEB2 local2 lineb local2 VDD pmos_slvt nfin=24
NLINEB1 local1 lineb local1 VDD pmos_slvt nfin=12
NLINEB0 local0 lineb local0 VDD pmos_slvt nfin=6

* sampler clock
* one fin keeps the slow node's load small
NLINECN linec lineb VSS VSS nmos_slvt nfin=1
NLINECP linec lineb VDD VDD pmos_slvt nfin=1

* fixed clock delay
* The mux delay at the N = 15 lock point is about 28 ps at every corner. Two more stages in the
* clock path take up part of it, so the code range starts near that split instead of far below.
NLINEDN lined linec VSS VSS nmos_slvt nfin=1
NLINEDP lined linec VDD VDD pmos_slvt nfin=1
NLINEEN linee lined VSS VSS nmos_slvt nfin=2
NLINEEP linee lined VDD VDD pmos_slvt nfin=2

* four fins for the tail and the four reset devices
NCKP clk linee VDD VDD pmos_rvt nfin=4
NCKN clk linee VSS VSS nmos_rvt nfin=4

* StrongARM sampler
* tail as wide as one input device
NTAIL tail clk VSS VSS nmos_rvt nfin=4
* wide pair integrates the edge difference quickly
NINP dn inp tail VSS nmos_rvt nfin=4
* wide pair integrates the edge difference quickly
NINM dp inm tail VSS nmos_rvt nfin=4
* keep both sides on the tail
* The edge passes during evaluation and turns one input device off. Without these the latch
* side on that device floats and a close decision stalls half way for hundreds of ps.
NKN dn clk tail VSS nmos_rvt nfin=1
NKP dp clk tail VSS nmos_rvt nfin=1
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

* hold the decision for the REF cycle
* minimum NAND latch, it has a REF cycle to settle
NSA1 q outp VDD VDD pmos_rvt nfin=1
* minimum NAND latch
NSA2 q qb VDD VDD pmos_rvt nfin=1
* minimum NAND latch
NSA3 q outp sa VSS nmos_rvt nfin=1
* minimum NAND latch
NSA4 sa qb VSS VSS nmos_rvt nfin=1
* minimum NAND latch
NSB1 qb outn VDD VDD pmos_rvt nfin=1
* minimum NAND latch
NSB2 qb q VDD VDD pmos_rvt nfin=1
* minimum NAND latch
NSB3 qb outn sb VSS nmos_rvt nfin=1
* minimum NAND latch
NSB4 sb q VSS VSS nmos_rvt nfin=1

* isolate the latch
* one fin, isolates the latch
NEP early_b q VDD VDD pmos_rvt nfin=1
* one fin, isolates the latch
NEN early_b q VSS VSS nmos_rvt nfin=1

* retiming clock, rising as REFD falls
* One fin, the least load on REFD. It drives two flip-flop clock inverters (0.55 fF with the
* wire), about 12 ps at tt in the kit's INVx1 table at a third of its drive.
Xrefd_fall VDD VSS REFD refd_fall ipd_inv

* retime EARLY and SLIP on REFD's falling edge
* The decision settles 60 to 150 ps after REFP and the DIV-side flip-flop can change anywhere in
* the REF cycle, so both are taken half a REF period after REFD rises. The logic then reads every
* decision at the next REFD rising edge, exactly one REF edge late. The flip-flop is near the
* kit's DFFHQNx1 (50 ps clock to output at tt and 77 ps at ss in its tables), far inside the
* 1.5 ns left before REFD rises.
Xearly_retime VDD VSS early_b refd_fall early_held_b ipd_dff
Xslip_retime VDD VSS slip_now_b refd_fall slip_held_b ipd_dff

* drive EARLY to the logic
* two fins for a logic input and its wire
NOP EARLY early_held_b VDD VDD pmos_rvt nfin=2
* two fins for a logic input and its wire
NON EARLY early_held_b VSS VSS nmos_rvt nfin=2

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
* one fin, drives an inverter gate
NSL1 slip_now div_seen VDD VDD pmos_rvt nfin=1
* one fin, drives an inverter gate
NSL2 slip_now ref_seen VDD VDD pmos_rvt nfin=1
* two fins, stacked pull-down as fast as one fin alone
NSL3 slip_now div_seen sl VSS nmos_rvt nfin=2
* two fins, stacked pull-down as fast as one fin alone
NSL4 sl ref_seen VSS VSS nmos_rvt nfin=2
* one fin, drives a flip-flop input
Xslip_inv VDD VSS slip_now slip_now_b ipd_inv

* drive SLIP to the logic
* two fins for a logic input and its wire
NSLP SLIP slip_held_b VDD VDD pmos_rvt nfin=2
* two fins for a logic input and its wire
NSLN SLIP slip_held_b VSS VSS nmos_rvt nfin=2

* wire loads
Cpb pb VSS {cwire*wirescale}
Cmb mb VSS {cwire*wirescale}
Cinp inp VSS {cwire*wirescale}
Cinm inm VSS {cwire*wirescale}
Crefn_load refn_load VSS {cwire*wirescale}
Clinea linea VSS {cwire*wirescale}
Ccode0b code0b VSS {cwire*wirescale}
Clocal0 local0 VSS {cwire*wirescale}
Ccode1b code1b VSS {cwire*wirescale}
Clocal1 local1 VSS {cwire*wirescale}
Ccode2b code2b VSS {cwire*wirescale}
Clocal2 local2 VSS {cwire*wirescale}
Ccode3b code3b VSS {cwire*wirescale}
Clocal3 local3 VSS {cwire*wirescale}
Ccode4b code4b VSS {cwire*wirescale}
Clocal4 local4 VSS {cwire*wirescale}
Clineb lineb VSS {cwire*wirescale}
Clinec linec VSS {cwire*wirescale}
Clined lined VSS {cwire*wirescale}
Clinee linee VSS {cwire*wirescale}
Cclk clk VSS {cwire*wirescale}
Ctail tail VSS {cwire*wirescale}
Cdn dn VSS {cwire*wirescale}
Cdp dp VSS {cwire*wirescale}
Coutn outn VSS {cwire*wirescale}
Coutp outp VSS {cwire*wirescale}
Cq q VSS {cwire*wirescale}
Cqb qb VSS {cwire*wirescale}
Csa sa VSS {cwire*wirescale}
Csb sb VSS {cwire*wirescale}
Cearly_b early_b VSS {cwire*wirescale}
Crefd_fall refd_fall VSS {cwire*wirescale}
Cearly_held_b early_held_b VSS {cwire*wirescale}
CEARLY EARLY VSS {cwire*wirescale}
Cwr1 wr1 VSS {cwire*wirescale}
Cck_ref ck_ref VSS {cwire*wirescale}
Cwd1 wd1 VSS {cwire*wirescale}
Cck_div ck_div VSS {cwire*wirescale}
Cdiv_seen div_seen VSS {cwire*wirescale}
Cref_seen ref_seen VSS {cwire*wirescale}
Csl sl VSS {cwire*wirescale}
Cslip_now slip_now VSS {cwire*wirescale}
Cslip_now_b slip_now_b VSS {cwire*wirescale}
Cslip_held_b slip_held_b VSS {cwire*wirescale}
CSLIP SLIP VSS {cwire*wirescale}
.ends ipd
