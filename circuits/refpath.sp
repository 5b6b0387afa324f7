* Reference path

.subckt refpath VDD VSS REFIN T5 T4 T3 T2 T1 T0 REFP REFN REFD

* input inverter
* three fins give a sharp edge to both branches
Ninputn refbar REFIN VSS VSS nmos_rvt nfin=3
Ninputp refbar REFIN VDD VDD pmos_rvt nfin=3

* replica clock
* ring-like edge for the replica flip-flop
Nearlyn early refbar VSS VSS nmos_rvt nfin=2
Nearlyp early refbar VDD VDD pmos_rvt nfin=2
Nclockbarn clockbar early VSS VSS nmos_rvt nfin=2
Nclockbarp clockbar early VDD VDD pmos_rvt nfin=2
Nclockn clock clockbar VSS VSS nmos_rvt nfin=2
Nclockp clock clockbar VDD VDD pmos_rvt nfin=2

* replica flip-flop clock load
* stands for the clock devices of the two stages ahead (two pmos, one nmos, two fins each)
Nclockloadp VDD clock VDD VDD pmos_rvt nfin=4
Nclockloadn VSS clock VSS VSS nmos_rvt nfin=2

* replica flip-flop, output stage
* The pull-up takes the early clock instead of the precharged node, so the output stage
* rearms in every low phase of REF without a reset device. Its rising path is the flip-flop's own,
* with the precharged node held high as it is when D is high.
Noutputp qbar early VDD VDD pmos_rvt nfin=2
Noutputn1 qbar clock outputmid VSS nmos_rvt nfin=2
Noutputn2 outputmid VDD VSS VSS nmos_rvt nfin=2
Nqn q qbar VSS VSS nmos_rvt nfin=2
Nqp q qbar VDD VDD pmos_rvt nfin=2

* delay line, first stage
* one fin keeps the flip-flop output lightly loaded
Nlinean linea q VSS VSS nmos_slvt nfin=1
Nlineap linea q VDD VDD pmos_slvt nfin=1

* code drivers
* The last inverter of each bit scales with its varactors, so the bounce that the varactor charge
* puts on the local code line is the same fraction for every bit.
Ncode0n code0bar T0 VSS VSS nmos_rvt nfin=1
Ncode0p code0bar T0 VDD VDD pmos_rvt nfin=1
Nlocal0n local0 code0bar VSS VSS nmos_rvt nfin=1
Nlocal0p local0 code0bar VDD VDD pmos_rvt nfin=1
Ncode1n code1bar T1 VSS VSS nmos_rvt nfin=1
Ncode1p code1bar T1 VDD VDD pmos_rvt nfin=1
Nlocal1n local1 code1bar VSS VSS nmos_rvt nfin=2
Nlocal1p local1 code1bar VDD VDD pmos_rvt nfin=2
Ncode2n code2bar T2 VSS VSS nmos_rvt nfin=1
Ncode2p code2bar T2 VDD VDD pmos_rvt nfin=1
Nlocal2n local2 code2bar VSS VSS nmos_rvt nfin=4
Nlocal2p local2 code2bar VDD VDD pmos_rvt nfin=4
Ncode3n code3bar T3 VSS VSS nmos_rvt nfin=1
Ncode3p code3bar T3 VDD VDD pmos_rvt nfin=1
Nlocal3n local3 code3bar VSS VSS nmos_rvt nfin=8
Nlocal3p local3 code3bar VDD VDD pmos_rvt nfin=8
Ncode4n code4bar T4 VSS VSS nmos_rvt nfin=1
Ncode4p code4bar T4 VDD VDD pmos_rvt nfin=1
Nlocal4n local4 code4bar VSS VSS nmos_rvt nfin=16
Nlocal4p local4 code4bar VDD VDD pmos_rvt nfin=16
Ncode5n code5bar T5 VSS VSS nmos_rvt nfin=1
Ncode5p code5bar T5 VDD VDD pmos_rvt nfin=1
Nlocal5n local5 code5bar VSS VSS nmos_rvt nfin=32
Nlocal5p local5 code5bar VDD VDD pmos_rvt nfin=32

* delay line, loaded node
* Varactors load only the rising node, where a pmos varactor is inverted over the whole first
* half of the swing. Three fins of pull-down empty the node within a short low phase, because a
* node left partly charged shortens the next rising delay by an amount that grows with the code.
Nlinebn lineb linea VSS VSS nmos_slvt nfin=3
Nlinebp lineb linea VDD VDD pmos_slvt nfin=2
Nlinebase VDD lineb VDD VDD pmos_slvt nfin=100
Nlineb5 local5 lineb local5 VDD pmos_slvt nfin=192
Nlineb4 local4 lineb local4 VDD pmos_slvt nfin=96
Nlineb3 local3 lineb local3 VDD pmos_slvt nfin=48
Nlineb2 local2 lineb local2 VDD pmos_slvt nfin=24
Nlineb1 local1 lineb local1 VDD pmos_slvt nfin=12
Nlineb0 local0 lineb local0 VDD pmos_slvt nfin=6

* delay line, output
* one fin keeps the slow node's load small
Nlinecn linec lineb VSS VSS nmos_slvt nfin=1
Nlinecp linec lineb VDD VDD pmos_slvt nfin=1
* drives the detector input
Nrefdn REFD linec VSS VSS nmos_slvt nfin=3
Nrefdp REFD linec VDD VDD pmos_slvt nfin=3

* balance delay for the injected edge
* A copy of the line held at mid code. It has two inverters fewer than the replica clock and
* line, so at mid code REFD trails REFP by about the divider flip-flop's own delay.
Nbalance1n balance1 refbar VSS VSS nmos_rvt nfin=2
Nbalance1p balance1 refbar VDD VDD pmos_rvt nfin=2
Nbalancean balancea balance1 VSS VSS nmos_slvt nfin=1
Nbalanceap balancea balance1 VDD VDD pmos_slvt nfin=1
Nbalancebn balanceb balancea VSS VSS nmos_slvt nfin=3
Nbalancebp balanceb balancea VDD VDD pmos_slvt nfin=2
Nbalanceon VDD balanceb VDD VDD pmos_slvt nfin=292
Nbalanceoff VSS balanceb VSS VDD pmos_slvt nfin=186
* sharpens the slow edge before the split
Nbalancecn balancec balanceb VSS VSS nmos_slvt nfin=2
Nbalancecp balancec balanceb VDD VDD pmos_slvt nfin=2

* complementary split
* the always-on pass gate stands in for one inverter delay
Npassn passed VDD balancec VSS nmos_rvt nfin=2
Npassp passed VSS balancec VDD pmos_rvt nfin=2
Nsplitn split balancec VSS VSS nmos_rvt nfin=2
Nsplitp split balancec VDD VDD pmos_rvt nfin=2

* outputs to the multiplexer
Nrefpn REFP passed VSS VSS nmos_rvt nfin=3
Nrefpp REFP passed VDD VDD pmos_rvt nfin=3
Nrefnn REFN split VSS VSS nmos_rvt nfin=3
Nrefnp REFN split VDD VDD pmos_rvt nfin=3

* crossing alignment
* weak cross-coupled pair pulls the two crossings together
Nalignpn REFN REFP VSS VSS nmos_rvt nfin=1
Nalignpp REFN REFP VDD VDD pmos_rvt nfin=1
Nalignnn REFP REFN VSS VSS nmos_rvt nfin=1
Nalignnp REFP REFN VDD VDD pmos_rvt nfin=1

* wire loads
Crefbar refbar VSS {cwire*wirescale}
Cearly early VSS {cwire*wirescale}
Cclockbar clockbar VSS {cwire*wirescale}
Cclock clock VSS {cwire*wirescale}
Cqbar qbar VSS {cwire*wirescale}
Coutputmid outputmid VSS {cwire*wirescale}
Cq q VSS {cwire*wirescale}
Clinea linea VSS {cwire*wirescale}
Clineb lineb VSS {cwire*wirescale}
Clinec linec VSS {cwire*wirescale}
Ccode0bar code0bar VSS {cwire*wirescale}
Clocal0 local0 VSS {cwire*wirescale}
Ccode1bar code1bar VSS {cwire*wirescale}
Clocal1 local1 VSS {cwire*wirescale}
Ccode2bar code2bar VSS {cwire*wirescale}
Clocal2 local2 VSS {cwire*wirescale}
Ccode3bar code3bar VSS {cwire*wirescale}
Clocal3 local3 VSS {cwire*wirescale}
Ccode4bar code4bar VSS {cwire*wirescale}
Clocal4 local4 VSS {cwire*wirescale}
Ccode5bar code5bar VSS {cwire*wirescale}
Clocal5 local5 VSS {cwire*wirescale}
Crefd REFD VSS {cwire*wirescale}
Cbalance1 balance1 VSS {cwire*wirescale}
Cbalancea balancea VSS {cwire*wirescale}
Cbalanceb balanceb VSS {cwire*wirescale}
Cbalancec balancec VSS {cwire*wirescale}
Cpassed passed VSS {cwire*wirescale}
Csplit split VSS {cwire*wirescale}
Crefp REFP VSS {cwire*wirescale}
Crefn REFN VSS {cwire*wirescale}

.ends refpath
