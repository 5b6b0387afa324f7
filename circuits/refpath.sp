* Reference path

.subckt refpath VDD VSS REFIN T5 T4 T3 T2 T1 T0 REFP REFN REFD

* input inverter
* three fins give a sharp edge to both branches
Ninputn refbar REFIN VSS VSS nmos_rvt nfin=3
Ninputp refbar REFIN VDD VDD pmos_rvt nfin=3

* replica ring phase
* A copy of the pass gate and REFP driver, loaded like REFP by the multiplexer's REF inputs, so
* the flip-flop copy is clocked on the edge shape that the ring phases have at the multiplexer.
Nphasepassn phasepassed VDD refbar VSS nmos_rvt nfin=2
Nphasepassp phasepassed VSS refbar VDD pmos_rvt nfin=2
Nphasen phase phasepassed VSS VSS nmos_rvt nfin=1
Nphasep phase phasepassed VDD VDD pmos_rvt nfin=1
* multiplexer REF input load
Nphaseloadn VSS phase VSS VSS nmos_lvt nfin=12
Nphaseloadp VDD phase VDD VDD pmos_lvt nfin=12

* flip-flop copy, clock
* From here to Q this is the select generator's DIV flip-flop, device for device.
Nckbp ckb phase VDD VDD pmos_lvt nfin=1
Nckbn ckb phase VSS VSS nmos_lvt nfin=1
Nckdp ckd ckb VDD VDD pmos_lvt nfin=1
Nckdn ckd ckb VSS VSS nmos_lvt nfin=1

* flip-flop copy, data held high like ARM before the DIV edge
Ndatap data VSS VDD VDD pmos_lvt nfin=2
Ndatan data VSS VSS VSS nmos_lvt nfin=2

* flip-flop copy, master
Nmastergaten master ckb data VSS nmos_lvt nfin=1
Nmastergatep master ckd data VDD pmos_lvt nfin=1
Nmasterinvp masterb master VDD VDD pmos_lvt nfin=1
Nmasterinvn masterb master VSS VSS nmos_lvt nfin=1
Nmasterkeepp1 masterhigh masterb VDD VDD pmos_lvt nfin=1
Nmasterkeepp2 master ckb masterhigh VDD pmos_lvt nfin=1
Nmasterkeepn2 master ckd masterlow VSS nmos_lvt nfin=1
Nmasterkeepn1 masterlow masterb VSS VSS nmos_lvt nfin=1

* flip-flop copy, slave
Nslavegaten slave ckd masterb VSS nmos_lvt nfin=1
Nslavegatep slave ckb masterb VDD pmos_lvt nfin=1
Nqp q slave VDD VDD pmos_lvt nfin=3
Nqn q slave VSS VSS nmos_lvt nfin=3
Nslavekeepp1 slavehigh q VDD VDD pmos_lvt nfin=1
Nslavekeepp2 slave ckd slavehigh VDD pmos_lvt nfin=1
Nslavekeepn2 slave ckb slavelow VSS nmos_lvt nfin=1
Nslavekeepn1 slavelow q VSS VSS nmos_lvt nfin=1
* Q returns low by a reset of the slave after REF falls, because D stays high. The select
* generator carries the same device, held off, on its slave node.
Nslavereset slave resetb VDD VDD pmos_lvt nfin=2

* Q load, as DIV drives the detector and the phase detector
Nqloadn VSS q VSS VSS nmos_slvt nfin=3
Nqloadp VDD q VDD VDD pmos_slvt nfin=3

* reset pulse after REF falls
* The pulse starts six inverters after REF falls, once the slave has closed, and lasts three.
Nreset1n reset1 refbar VSS VSS nmos_rvt nfin=1
Nreset1p reset1 refbar VDD VDD pmos_rvt nfin=1
Nreset2n reset2 reset1 VSS VSS nmos_rvt nfin=1
Nreset2p reset2 reset1 VDD VDD pmos_rvt nfin=1
Nreset3n reset3 reset2 VSS VSS nmos_rvt nfin=1
Nreset3p reset3 reset2 VDD VDD pmos_rvt nfin=1
Nreset4n reset4 reset3 VSS VSS nmos_rvt nfin=1
Nreset4p reset4 reset3 VDD VDD pmos_rvt nfin=1
Nreset5n reset5 reset4 VSS VSS nmos_rvt nfin=1
Nreset5p reset5 reset4 VDD VDD pmos_rvt nfin=1
Nreset6n reset6 reset5 VSS VSS nmos_rvt nfin=1
Nreset6p reset6 reset5 VDD VDD pmos_rvt nfin=1
Nreset7n reset7 reset6 VSS VSS nmos_rvt nfin=1
Nreset7p reset7 reset6 VDD VDD pmos_rvt nfin=1
Nreset8n reset8 reset7 VSS VSS nmos_rvt nfin=1
Nreset8p reset8 reset7 VDD VDD pmos_rvt nfin=1
Nreset9n reset9 reset8 VSS VSS nmos_rvt nfin=1
Nreset9p reset9 reset8 VDD VDD pmos_rvt nfin=1
Nresetbp1 resetb reset6 VDD VDD pmos_rvt nfin=1
Nresetbp2 resetb reset9 VDD VDD pmos_rvt nfin=1
Nresetbn1 resetb reset6 resetmid VSS nmos_rvt nfin=2
Nresetbn2 resetmid reset9 VSS VSS nmos_rvt nfin=2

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
* A copy of the line held at mid code, so at mid code REFD trails REFP by the flip-flop copy's
* delay, which is the DIV flip-flop's delay after the replaced ring edge.
Nbalance1n balance1 refbar VSS VSS nmos_rvt nfin=2
Nbalance1p balance1 refbar VDD VDD pmos_rvt nfin=2
Nbalancean balancea balance1 VSS VSS nmos_slvt nfin=1
Nbalanceap balancea balance1 VDD VDD pmos_slvt nfin=1
Nbalancebn balanceb balancea VSS VSS nmos_slvt nfin=3
Nbalancebp balanceb balancea VDD VDD pmos_slvt nfin=2
* Twenty fins more than mid code are on, because the copy's extra inverters and the pass gate
* put REFD about 4 ps late on the DIV path at every corner.
Nbalanceon VDD balanceb VDD VDD pmos_slvt nfin=312
Nbalanceoff VSS balanceb VSS VDD pmos_slvt nfin=166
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
Cphasepassed phasepassed VSS {cwire*wirescale}
Cphase phase VSS {cwire*wirescale}
Cckb ckb VSS {cwire*wirescale}
Cckd ckd VSS {cwire*wirescale}
Cdata data VSS {cwire*wirescale}
Cmaster master VSS {cwire*wirescale}
Cmasterb masterb VSS {cwire*wirescale}
Cmasterhigh masterhigh VSS {cwire*wirescale}
Cmasterlow masterlow VSS {cwire*wirescale}
Cslave slave VSS {cwire*wirescale}
Cslavehigh slavehigh VSS {cwire*wirescale}
Cslavelow slavelow VSS {cwire*wirescale}
Creset1 reset1 VSS {cwire*wirescale}
Creset2 reset2 VSS {cwire*wirescale}
Creset3 reset3 VSS {cwire*wirescale}
Creset4 reset4 VSS {cwire*wirescale}
Creset5 reset5 VSS {cwire*wirescale}
Creset6 reset6 VSS {cwire*wirescale}
Creset7 reset7 VSS {cwire*wirescale}
Creset8 reset8 VSS {cwire*wirescale}
Creset9 reset9 VSS {cwire*wirescale}
Cresetb resetb VSS {cwire*wirescale}
Cresetmid resetmid VSS {cwire*wirescale}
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
