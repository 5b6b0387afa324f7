* Select and DIV generator

.subckt selgen VDD VSS P0 P1 P2 P3 N0 N1 N2 N3 MOUT INJ_EN SKIP FORCE SEL SELB DIV

* The arm flip-flops take P3 and N3 as their clock pair, which saves two inverters on the arm path.
* arm flip-flop, master
* minimum transmission gate
Narmmastergaten armmaster N3 MOUT VSS nmos_lvt nfin=1
* minimum transmission gate
Narmmastergatep armmaster P3 MOUT VDD pmos_lvt nfin=1
* drives the slave gate and keeper
Narmmasterinvp armmasterb armmaster VDD VDD pmos_lvt nfin=1
* drives the slave gate and keeper
Narmmasterinvn armmasterb armmaster VSS VSS nmos_lvt nfin=1
* weak keeper
Narmmasterkeepp1 armmasterhigh armmasterb VDD VDD pmos_lvt nfin=1
* weak keeper
Narmmasterkeepp2 armmaster N3 armmasterhigh VDD pmos_lvt nfin=1
* weak keeper
Narmmasterkeepn2 armmaster P3 armmasterlow VSS nmos_lvt nfin=1
* weak keeper
Narmmasterkeepn1 armmasterlow armmasterb VSS VSS nmos_lvt nfin=1

* arm flip-flop, slave
* minimum transmission gate
Narmslavegaten armslave P3 armmasterb VSS nmos_lvt nfin=1
* minimum transmission gate
Narmslavegatep armslave N3 armmasterb VDD pmos_lvt nfin=1
* output drive
Narmslaveinvp arm armslave VDD VDD pmos_lvt nfin=2
* output drive
Narmslaveinvn arm armslave VSS VSS nmos_lvt nfin=2
* weak keeper
Narmslavekeepp1 armslavehigh arm VDD VDD pmos_lvt nfin=1
* weak keeper
Narmslavekeepp2 armslave P3 armslavehigh VDD pmos_lvt nfin=1
* weak keeper
Narmslavekeepn2 armslave N3 armslavelow VSS nmos_lvt nfin=1
* weak keeper
Narmslavekeepn1 armslavelow arm VSS VSS nmos_lvt nfin=1

* skip phase, toggled as ARM falls
* ARM falls one ring cycle after the armed flip-flop has sampled, so the phase is steady long
* before the next mod pulse.
* two fins, drives the eight clock gates of the skip phase and the skip request
Narmbp armb arm VDD VDD pmos_lvt nfin=2
* two fins, drives the eight clock gates of the skip phase and the skip request
Narmbn armb arm VSS VSS nmos_lvt nfin=2
* minimum transmission gate
Nskipmastergaten skipmaster arm phaseb VSS nmos_lvt nfin=1
* minimum transmission gate
Nskipmastergatep skipmaster armb phaseb VDD pmos_lvt nfin=1
Nskipmasterinvp skipmasterb skipmaster VDD VDD pmos_lvt nfin=1
Nskipmasterinvn skipmasterb skipmaster VSS VSS nmos_lvt nfin=1
* weak keeper
Nskipmasterkeepp1 skipmasterhigh skipmasterb VDD VDD pmos_lvt nfin=1
Nskipmasterkeepp2 skipmaster arm skipmasterhigh VDD pmos_lvt nfin=1
Nskipmasterkeepn2 skipmaster armb skipmasterlow VSS nmos_lvt nfin=1
Nskipmasterkeepn1 skipmasterlow skipmasterb VSS VSS nmos_lvt nfin=1
* minimum transmission gate
Nskipslavegaten skipslave armb skipmasterb VSS nmos_lvt nfin=1
* minimum transmission gate
Nskipslavegatep skipslave arm skipmasterb VDD pmos_lvt nfin=1
Nskipslaveinvp phase skipslave VDD VDD pmos_lvt nfin=1
Nskipslaveinvn phase skipslave VSS VSS nmos_lvt nfin=1
* weak keeper
Nskipslavekeepp1 skipslavehigh phase VDD VDD pmos_lvt nfin=1
Nskipslavekeepp2 skipslave armb skipslavehigh VDD pmos_lvt nfin=1
Nskipslavekeepn2 skipslave arm skipslavelow VSS nmos_lvt nfin=1
Nskipslavekeepn1 skipslavelow phase VSS VSS nmos_lvt nfin=1
* feed the toggle, held at the skip state while the retimed SKIP is low
* The phase reads 1 after the first fall of ARM with the retimed SKIP low, so the first armed
* cycle after SKIP rises is skipped whatever the cycles since power-up.
* one fin, drives a transmission gate
Nphasebp phaseb phase VDD VDD pmos_rvt nfin=1
* one fin, drives a transmission gate
Nphasebp2 phaseb skipheld VDD VDD pmos_rvt nfin=1
* two fins, stacked pull-down as fast as one fin alone
Nphasebn phaseb phase phasebmid VSS nmos_rvt nfin=2
* two fins, stacked pull-down as fast as one fin alone
Nphasebn2 phasebmid skipheld VSS VSS nmos_rvt nfin=2

* skip request, retimed as ARM rises
* SKIP comes from the REF domain up to 800 ps after REFD, while the phase toggles half a ring
* period after the replaced edge. Only this copy, taken at the arm edge that also samples
* INJ_EN, releases the phase, so SKIP never races the toggle.
* minimum transmission gate
Nskipreqmastergaten skipreqmaster armb SKIP VSS nmos_lvt nfin=1
* minimum transmission gate
Nskipreqmastergatep skipreqmaster arm SKIP VDD pmos_lvt nfin=1
* drives the slave gate and keeper
Nskipreqmasterinvp skipreqmasterb skipreqmaster VDD VDD pmos_lvt nfin=1
* drives the slave gate and keeper
Nskipreqmasterinvn skipreqmasterb skipreqmaster VSS VSS nmos_lvt nfin=1
* weak keeper
Nskipreqmasterkeepp1 skipreqmasterhigh skipreqmasterb VDD VDD pmos_lvt nfin=1
* weak keeper
Nskipreqmasterkeepp2 skipreqmaster armb skipreqmasterhigh VDD pmos_lvt nfin=1
* weak keeper
Nskipreqmasterkeepn2 skipreqmaster arm skipreqmasterlow VSS nmos_lvt nfin=1
* weak keeper
Nskipreqmasterkeepn1 skipreqmasterlow skipreqmasterb VSS VSS nmos_lvt nfin=1
* minimum transmission gate
Nskipreqslavegaten skipreqslave arm skipreqmasterb VSS nmos_lvt nfin=1
* minimum transmission gate
Nskipreqslavegatep skipreqslave armb skipreqmasterb VDD pmos_lvt nfin=1
* one fin, drives the two phase gates
Nskipreqslaveinvp skipheld skipreqslave VDD VDD pmos_lvt nfin=1
* one fin, drives the two phase gates
Nskipreqslaveinvn skipheld skipreqslave VSS VSS nmos_lvt nfin=1
* weak keeper
Nskipreqslavekeepp1 skipreqslavehigh skipheld VDD VDD pmos_lvt nfin=1
* weak keeper
Nskipreqslavekeepp2 skipreqslave arm skipreqslavehigh VDD pmos_lvt nfin=1
* weak keeper
Nskipreqslavekeepn2 skipreqslave armb skipreqslavelow VSS nmos_lvt nfin=1
* weak keeper
Nskipreqslavekeepn1 skipreqslavelow skipheld VSS VSS nmos_lvt nfin=1

* allow, low on the skipped cycles
Nallowp1 allow SKIP VDD VDD pmos_rvt nfin=1
Nallowp2 allow phase VDD VDD pmos_rvt nfin=1
Nallown1 allow SKIP allowmid VSS nmos_rvt nfin=2
Nallown2 allowmid phase VSS VSS nmos_rvt nfin=2

* held force, retimed as P1 falls
* The flip-flop changes while P1 is low, so a released FORCE hands SEL to the armed window
* and SEL closes on P1 as it does after an injection. Its output has half a ring period to
* settle before P1 rises.
* minimum transmission gate
Nforcemastergaten forcemaster P1 FORCE VSS nmos_lvt nfin=1
* minimum transmission gate
Nforcemastergatep forcemaster N1 FORCE VDD pmos_lvt nfin=1
Nforcemasterinvp forcemasterb forcemaster VDD VDD pmos_lvt nfin=1
Nforcemasterinvn forcemasterb forcemaster VSS VSS nmos_lvt nfin=1
* weak keeper
Nforcemasterkeepp1 forcemasterhigh forcemasterb VDD VDD pmos_lvt nfin=1
Nforcemasterkeepp2 forcemaster P1 forcemasterhigh VDD pmos_lvt nfin=1
Nforcemasterkeepn2 forcemaster N1 forcemasterlow VSS nmos_lvt nfin=1
Nforcemasterkeepn1 forcemasterlow forcemasterb VSS VSS nmos_lvt nfin=1
* minimum transmission gate
Nforceslavegaten forceslave N1 forcemasterb VSS nmos_lvt nfin=1
* minimum transmission gate
Nforceslavegatep forceslave P1 forcemasterb VDD pmos_lvt nfin=1
Nforceslaveinvp forced forceslave VDD VDD pmos_lvt nfin=1
Nforceslaveinvn forced forceslave VSS VSS nmos_lvt nfin=1
* weak keeper
Nforceslavekeepp1 forceslavehigh forced VDD VDD pmos_lvt nfin=1
Nforceslavekeepp2 forceslave N1 forceslavehigh VDD pmos_lvt nfin=1
Nforceslavekeepn2 forceslave P1 forceslavelow VSS nmos_lvt nfin=1
Nforceslavekeepn1 forceslavelow forced VSS VSS nmos_lvt nfin=1

* direct force, FORCE or its held copy
* FORCE reaches SEL without a ring edge, because a latched ring gives none.
* lvt, so that DIRECTX rises well within half a ring period of a release at ss
Ndirectxp1 directx FORCE directxmid VDD pmos_lvt nfin=2
Ndirectxp2 directxmid forced VDD VDD pmos_lvt nfin=2
Ndirectxn1 directx FORCE VSS VSS nmos_rvt nfin=1
Ndirectxn2 directx forced VSS VSS nmos_rvt nfin=1
* drives the gates of 24 and 12 fin rail switches
Ndirectp direct directx VDD VDD pmos_lvt nfin=6
Ndirectn direct directx VSS VSS nmos_lvt nfin=6
* drives the gates of 24 and 12 fin rail switches
Ndirectbp directb direct VDD VDD pmos_lvt nfin=6
Ndirectbn directb direct VSS VSS nmos_lvt nfin=6
* Hold DIRECT to ground and DIRECTB to the supply through small capacitors during power-up.
* Below about 0.4 V the gates are too slow to follow a fast supply ramp, and DIRECT would come up
* high and open SEL. DIRECTX gets none, because it must rise within half a ring period of a release.
Cdirectdown direct VSS {2f*cscale}
Cdirectbup directb VDD {2f*cscale}

* idle clear
* While INJ_EN and FORCE have both been low for a few nanoseconds, the held force and the armed
* flip-flop are cleared. A running ring has clocked the same levels in long before, so the clear
* moves no SEL edge; it sets the state where no ring edge comes, at power-up or with the ring
* latched. BUSY rises in a few hundred picoseconds, well before the next arming after INJ_EN.
Nquietp1 quiet INJ_EN quietmid VDD pmos_rvt nfin=2
Nquietp2 quietmid FORCE VDD VDD pmos_rvt nfin=2
Nquietn1 quiet INJ_EN VSS VSS nmos_rvt nfin=1
Nquietn2 quiet FORCE VSS VSS nmos_rvt nfin=1
* charges the hold capacitor
Nbusyp busy quiet VDD VDD pmos_lvt nfin=2
* eight in series for a slow fall, 1.5 ns at ff_m40c with six
Nbusyn1 busy quiet busylow1 VSS nmos_rvt nfin=1
Nbusyn2 busylow1 quiet busylow2 VSS nmos_rvt nfin=1
Nbusyn3 busylow2 quiet busylow3 VSS nmos_rvt nfin=1
Nbusyn4 busylow3 quiet busylow4 VSS nmos_rvt nfin=1
Nbusyn5 busylow4 quiet busylow5 VSS nmos_rvt nfin=1
Nbusyn6 busylow5 quiet busylow6 VSS nmos_rvt nfin=1
Nbusyn7 busylow6 quiet busylow7 VSS nmos_rvt nfin=1
Nbusyn8 busylow7 quiet VSS VSS nmos_rvt nfin=1
* Hold BUSY on a large capacitor, so it also stays low through the first picoseconds of a start
* from 0 V.
Cbusyhold busy VSS {50f*cscale}
Nclearp clear busy VDD VDD pmos_rvt nfin=1
Nclearn clear busy VSS VSS nmos_rvt nfin=1
* clear the held force
Nforcemasterclear forcemaster clear VSS VSS nmos_lvt nfin=1
Nforceslaveclear forceslave busy VDD VDD pmos_lvt nfin=1
* clear the armed flip-flop
Narmedmasterclear armedmaster busy VDD VDD pmos_lvt nfin=1
Narmedslaveclear armedslave clear VSS VSS nmos_lvt nfin=1

* enabled mod pulse or held force, inverted
* light load
Nenablep1 enablehigh MOUT VDD VDD pmos_rvt nfin=1
* light load
Nenablep2 enablehigh INJ_EN VDD VDD pmos_rvt nfin=1
* light load
Nenablep3 enablehigh allow VDD VDD pmos_rvt nfin=1
* a held force keeps the window armed until P1 rises
Nenablep4 enableb forced enablehigh VDD pmos_rvt nfin=2
* series stack
Nenablen1 enableb MOUT enablemid VSS nmos_rvt nfin=3
* series stack
Nenablen2 enablemid INJ_EN enablelow VSS nmos_rvt nfin=3
* series stack
Nenablen3 enablelow allow VSS VSS nmos_rvt nfin=3
Nenablen4 enableb forced VSS VSS nmos_rvt nfin=1

* Retime INJ_EN, SKIP and the held force with ARM on P3, so that SEL can never open or close
* on their edges.
* armed flip-flop, master
* minimum transmission gate
Narmedmastergaten armedmaster N3 enableb VSS nmos_lvt nfin=1
* minimum transmission gate
Narmedmastergatep armedmaster P3 enableb VDD pmos_lvt nfin=1
* drives the slave gate and keeper
Narmedmasterinvp armedmasterb armedmaster VDD VDD pmos_lvt nfin=3
* drives the slave gate and keeper
Narmedmasterinvn armedmasterb armedmaster VSS VSS nmos_lvt nfin=3
* weak keeper
Narmedmasterkeepp1 armedmasterhigh armedmasterb VDD VDD pmos_lvt nfin=1
* weak keeper
Narmedmasterkeepp2 armedmaster N3 armedmasterhigh VDD pmos_lvt nfin=1
* weak keeper
Narmedmasterkeepn2 armedmaster P3 armedmasterlow VSS nmos_lvt nfin=1
* weak keeper
Narmedmasterkeepn1 armedmasterlow armedmasterb VSS VSS nmos_lvt nfin=1

* armed flip-flop, slave
* charges the output inverter's gate
Narmedslavegaten armedslave P3 armedmasterb VSS nmos_lvt nfin=3
* charges the output inverter's gate
Narmedslavegatep armedslave N3 armedmasterb VDD pmos_lvt nfin=3
* output drive
Narmedslaveinvp armedb armedslave VDD VDD pmos_lvt nfin=6
* output drive
Narmedslaveinvn armedb armedslave VSS VSS nmos_lvt nfin=6
* weak keeper
Narmedslavekeepp1 armedslavehigh armedb VDD VDD pmos_lvt nfin=1
* weak keeper
Narmedslavekeepp2 armedslave P3 armedslavehigh VDD pmos_lvt nfin=1
* weak keeper
Narmedslavekeepn2 armedslave N3 armedslavelow VSS nmos_lvt nfin=1
* weak keeper
Narmedslavekeepn1 armedslavelow armedb VSS VSS nmos_lvt nfin=1

* true armed
* drives the supply inverters
Narmedp armed armedb VDD VDD pmos_lvt nfin=4
* drives the supply inverters
Narmedn armed armedb VSS VSS nmos_lvt nfin=4

* SEL supply, high while armed
* sources the whole SEL rising edge
Nselsupplyp selsupply armedb VDD VDD pmos_slvt nfin=16
* drops the supply before the next window opens, unless forced
Nselsupplyn1 selsupply armedb selsupplylow VSS nmos_slvt nfin=12
Nselsupplyn2 selsupplylow directb VSS VSS nmos_slvt nfin=12
* Hold the switched supply with a small capacitor, so the SEL edge does not wait on the supply device.
Cselsupplyhold selsupply VSS {5f*cscale}

* SEL ground, low unless forced
* sinks the whole SEL falling edge
Nselgroundn selground directb VSS VSS nmos_slvt nfin=24
* lifts the ground while forced
Nselgroundp selground directb VDD VDD pmos_slvt nfin=2
* hold the switched ground
Cselgroundhold selground VSS {5f*cscale}

* SELB ground, low while armed or forced
* sinks the whole SELB falling edge
Nselbgroundn selbground armed VSS VSS nmos_slvt nfin=16
* sinks the ground while forced
Nselbgroundforce selbground direct VSS VSS nmos_slvt nfin=2
* lifts the ground before the next window opens
Nselbgroundp1 selbground armed selbgroundhigh VDD pmos_slvt nfin=12
Nselbgroundp2 selbgroundhigh direct VDD VDD pmos_slvt nfin=12
* hold the switched ground
Cselbgroundhold selbground VSS {5f*cscale}

* SELB supply, high unless forced
* sources the whole SELB rising edge
Nselbsupplyp selbsupply direct VDD VDD pmos_slvt nfin=24
* drops the supply while forced
Nselbsupplyn selbsupply direct VSS VSS nmos_slvt nfin=2
* hold the switched supply
Cselbsupplyhold selbsupply VSS {5f*cscale}

* SEL, inverted P1 on the armed supply
* The gate's rails are switched instead of series devices, so the SEL edges see one transistor of delay.
* drives two multiplexer select gates fast
Nselp SEL P1 selsupply VDD pmos_slvt nfin=12
* as fast as the rising edge
Nseln SEL P1 selground VSS nmos_slvt nfin=10
* holds SEL low while disarmed
Nselhold1 SEL armedb selholdmid VSS nmos_lvt nfin=4
Nselhold2 selholdmid directb VSS VSS nmos_lvt nfin=4
* opens SEL whatever the ring does
Nselforce SEL directb VDD VDD pmos_lvt nfin=4

* SELB, inverted N1 on the armed ground
* drives two multiplexer select gates fast
Nselbn SELB N1 selbground VSS nmos_slvt nfin=12
* as fast as the falling edge
Nselbp SELB N1 selbsupply VDD pmos_slvt nfin=10
* holds SELB high while disarmed
Nselbhold1 SELB armed selbholdmid VDD pmos_lvt nfin=4
Nselbhold2 selbholdmid direct VDD VDD pmos_lvt nfin=4
* opens SELB whatever the ring does
Nselbforce SELB direct VSS VSS nmos_lvt nfin=4

* div flip-flop
* drives four clock gates
Ndivckbp divckb N3 VDD VDD pmos_lvt nfin=1
* drives four clock gates
Ndivckbn divckb N3 VSS VSS nmos_lvt nfin=1
* drives four clock gates
Ndivckdp divckd divckb VDD VDD pmos_lvt nfin=1
* drives four clock gates
Ndivckdn divckd divckb VSS VSS nmos_lvt nfin=1

* div flip-flop, master
* minimum transmission gate
Ndivmastergaten divmaster divckb arm VSS nmos_lvt nfin=1
* minimum transmission gate
Ndivmastergatep divmaster divckd arm VDD pmos_lvt nfin=1
* drives the slave gate and keeper
Ndivmasterinvp divmasterb divmaster VDD VDD pmos_lvt nfin=1
* drives the slave gate and keeper
Ndivmasterinvn divmasterb divmaster VSS VSS nmos_lvt nfin=1
* weak keeper
Ndivmasterkeepp1 divmasterhigh divmasterb VDD VDD pmos_lvt nfin=1
* weak keeper
Ndivmasterkeepp2 divmaster divckb divmasterhigh VDD pmos_lvt nfin=1
* weak keeper
Ndivmasterkeepn2 divmaster divckd divmasterlow VSS nmos_lvt nfin=1
* weak keeper
Ndivmasterkeepn1 divmasterlow divmasterb VSS VSS nmos_lvt nfin=1

* div flip-flop, slave
* minimum transmission gate
Ndivslavegaten divslave divckd divmasterb VSS nmos_lvt nfin=1
* minimum transmission gate
Ndivslavegatep divslave divckb divmasterb VDD pmos_lvt nfin=1
* output drive
Ndivslaveinvp DIV divslave VDD VDD pmos_lvt nfin=3
* output drive
Ndivslaveinvn DIV divslave VSS VSS nmos_lvt nfin=3
* weak keeper
Ndivslavekeepp1 divslavehigh DIV VDD VDD pmos_lvt nfin=1
* weak keeper
Ndivslavekeepp2 divslave divckd divslavehigh VDD pmos_lvt nfin=1
* weak keeper
Ndivslavekeepn2 divslave divckb divslavelow VSS nmos_lvt nfin=1
* weak keeper
Ndivslavekeepn1 divslavelow DIV VSS VSS nmos_lvt nfin=1
* off device, the drain load of the reset in the reference path's copy of this flip-flop
Ndivslavedummy divslave VDD VDD VDD pmos_lvt nfin=2
* div flip-flop, wire loads
Cdivckb divckb VSS {cwire*wirescale}
Cdivckd divckd VSS {cwire*wirescale}
Cdivmaster divmaster VSS {cwire*wirescale}
Cdivmasterb divmasterb VSS {cwire*wirescale}
Cdivslave divslave VSS {cwire*wirescale}
Cdivmasterhigh divmasterhigh VSS {cwire*wirescale}
Cdivmasterlow divmasterlow VSS {cwire*wirescale}
Cdivslavehigh divslavehigh VSS {cwire*wirescale}
Cdivslavelow divslavelow VSS {cwire*wirescale}
CDIV DIV VSS {cwire*wirescale}

* ring phase balance
* Load every ring phase like P1 and N1 (26 fins with the force clocks), so that the selgen and
* divider loads do not skew the ring's phases.
* P0 carries no other load
Nbalancep0p balancep0 P0 VDD VDD pmos_slvt nfin=14
* P0 carries no other load
Nbalancep0n balancep0 P0 VSS VSS nmos_slvt nfin=12
* N0 carries no other load
Nbalancen0p balancen0 N0 VDD VDD pmos_slvt nfin=14
* N0 carries no other load
Nbalancen0n balancen0 N0 VSS VSS nmos_slvt nfin=12
* tops up the divider's 16 fins on P2
Nbalancep2p balancep2 P2 VDD VDD pmos_slvt nfin=5
* tops up the divider's 16 fins on P2
Nbalancep2n balancep2 P2 VSS VSS nmos_slvt nfin=5
* tops up the divider's 16 fins on N2
Nbalancen2p balancen2 N2 VDD VDD pmos_slvt nfin=5
* tops up the divider's 16 fins on N2
Nbalancen2n balancen2 N2 VSS VSS nmos_slvt nfin=5
* tops up the arm clocks' 10 fins on P3
Nbalancep3p balancep3 P3 VDD VDD pmos_slvt nfin=8
* tops up the arm clocks' 10 fins on P3
Nbalancep3n balancep3 P3 VSS VSS nmos_slvt nfin=8
* tops up the arm and div clocks' 12 fins on N3
Nbalancen3p balancen3 N3 VDD VDD pmos_slvt nfin=7
* tops up the arm and div clocks' 12 fins on N3
Nbalancen3n balancen3 N3 VSS VSS nmos_slvt nfin=7

* wire loads
Carmmaster armmaster VSS {cwire*wirescale}
Carmmasterb armmasterb VSS {cwire*wirescale}
Carmslave armslave VSS {cwire*wirescale}
Carmmasterhigh armmasterhigh VSS {cwire*wirescale}
Carmmasterlow armmasterlow VSS {cwire*wirescale}
Carmslavehigh armslavehigh VSS {cwire*wirescale}
Carmslavelow armslavelow VSS {cwire*wirescale}
Carm arm VSS {cwire*wirescale}
Cenableb enableb VSS {cwire*wirescale}
Cenablemid enablemid VSS {cwire*wirescale}
Cenablelow enablelow VSS {cwire*wirescale}
Cenablehigh enablehigh VSS {cwire*wirescale}
Carmb armb VSS {cwire*wirescale}
Cskipmaster skipmaster VSS {cwire*wirescale}
Cskipmasterb skipmasterb VSS {cwire*wirescale}
Cskipmasterhigh skipmasterhigh VSS {cwire*wirescale}
Cskipmasterlow skipmasterlow VSS {cwire*wirescale}
Cskipslave skipslave VSS {cwire*wirescale}
Cskipslavehigh skipslavehigh VSS {cwire*wirescale}
Cskipslavelow skipslavelow VSS {cwire*wirescale}
Cphase phase VSS {cwire*wirescale}
Cphaseb phaseb VSS {cwire*wirescale}
Cphasebmid phasebmid VSS {cwire*wirescale}
Cskipreqmaster skipreqmaster VSS {cwire*wirescale}
Cskipreqmasterb skipreqmasterb VSS {cwire*wirescale}
Cskipreqmasterhigh skipreqmasterhigh VSS {cwire*wirescale}
Cskipreqmasterlow skipreqmasterlow VSS {cwire*wirescale}
Cskipreqslave skipreqslave VSS {cwire*wirescale}
Cskipreqslavehigh skipreqslavehigh VSS {cwire*wirescale}
Cskipreqslavelow skipreqslavelow VSS {cwire*wirescale}
Cskipheld skipheld VSS {cwire*wirescale}
Callow allow VSS {cwire*wirescale}
Callowmid allowmid VSS {cwire*wirescale}
Cforcemaster forcemaster VSS {cwire*wirescale}
Cforcemasterb forcemasterb VSS {cwire*wirescale}
Cforcemasterhigh forcemasterhigh VSS {cwire*wirescale}
Cforcemasterlow forcemasterlow VSS {cwire*wirescale}
Cforceslave forceslave VSS {cwire*wirescale}
Cforceslavehigh forceslavehigh VSS {cwire*wirescale}
Cforceslavelow forceslavelow VSS {cwire*wirescale}
Cforced forced VSS {cwire*wirescale}
Cdirectb directb VSS {cwire*wirescale}
Cdirectx directx VSS {cwire*wirescale}
Cdirectxmid directxmid VSS {cwire*wirescale}
Cdirect direct VSS {cwire*wirescale}
Carmedmaster armedmaster VSS {cwire*wirescale}
Carmedmasterb armedmasterb VSS {cwire*wirescale}
Carmedslave armedslave VSS {cwire*wirescale}
Carmedmasterhigh armedmasterhigh VSS {cwire*wirescale}
Carmedmasterlow armedmasterlow VSS {cwire*wirescale}
Carmedslavehigh armedslavehigh VSS {cwire*wirescale}
Carmedslavelow armedslavelow VSS {cwire*wirescale}
Carmedb armedb VSS {cwire*wirescale}
Carmed armed VSS {cwire*wirescale}
Cselsupply selsupply VSS {cwire*wirescale}
Cselbground selbground VSS {cwire*wirescale}
Cselsupplylow selsupplylow VSS {cwire*wirescale}
Cselground selground VSS {cwire*wirescale}
Cselbsupply selbsupply VSS {cwire*wirescale}
Cselbgroundhigh selbgroundhigh VSS {cwire*wirescale}
Cselholdmid selholdmid VSS {cwire*wirescale}
Cselbholdmid selbholdmid VSS {cwire*wirescale}
Cquiet quiet VSS {cwire*wirescale}
Cquietmid quietmid VSS {cwire*wirescale}
Cbusylow1 busylow1 VSS {cwire*wirescale}
Cbusylow2 busylow2 VSS {cwire*wirescale}
Cbusylow3 busylow3 VSS {cwire*wirescale}
Cbusylow4 busylow4 VSS {cwire*wirescale}
Cbusylow5 busylow5 VSS {cwire*wirescale}
Cbusylow6 busylow6 VSS {cwire*wirescale}
Cbusylow7 busylow7 VSS {cwire*wirescale}
Cclear clear VSS {cwire*wirescale}
CSEL SEL VSS {cwire*wirescale}
CSELB SELB VSS {cwire*wirescale}
Cbalancep0 balancep0 VSS {cwire*wirescale}
Cbalancen0 balancen0 VSS {cwire*wirescale}
Cbalancep2 balancep2 VSS {cwire*wirescale}
Cbalancen2 balancen2 VSS {cwire*wirescale}
Cbalancep3 balancep3 VSS {cwire*wirescale}
Cbalancen3 balancen3 VSS {cwire*wirescale}

.ends selgen
