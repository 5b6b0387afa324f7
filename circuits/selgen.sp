* Select and DIV generator

.subckt selgen VDD VSS P0 P1 P2 P3 N0 N1 N2 N3 MOUT INJ_EN SEL SELB DIV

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

* enabled mod pulse, inverted
* light load
Nenablep1 enableb MOUT VDD VDD pmos_rvt nfin=1
* light load
Nenablep2 enableb INJ_EN VDD VDD pmos_rvt nfin=1
* series pair
Nenablen1 enableb MOUT enablemid VSS nmos_rvt nfin=2
* series pair
Nenablen2 enablemid INJ_EN VSS VSS nmos_rvt nfin=2

* Retime INJ_EN with ARM on P3, so that SEL can never open or close on an INJ_EN edge.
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
* drops the supply before the next window opens
Nselsupplyn selsupply armedb VSS VSS nmos_slvt nfin=6
* Hold the switched supply with a small capacitor, so the SEL edge does not wait on the supply device.
Cselsupplyhold selsupply VSS {5f*cscale}

* SELB ground, low while armed
* sinks the whole SELB falling edge
Nselbgroundn selbground armed VSS VSS nmos_slvt nfin=16
* lifts the ground before the next window opens
Nselbgroundp selbground armed VDD VDD pmos_slvt nfin=6
* hold the switched ground
Cselbgroundhold selbground VSS {5f*cscale}

* SEL, inverted P1 on the armed supply
* The gate's supply is switched instead of a series device, so the SEL edges see one transistor of delay.
* drives two multiplexer select gates fast
Nselp SEL P1 selsupply VDD pmos_slvt nfin=12
* as fast as the rising edge
Nseln SEL P1 VSS VSS nmos_slvt nfin=10
* holds SEL low while disarmed
Nselhold SEL armedb VSS VSS nmos_lvt nfin=2

* SELB, inverted N1 on the armed ground
* drives two multiplexer select gates fast
Nselbn SELB N1 selbground VSS nmos_slvt nfin=12
* as fast as the falling edge
Nselbp SELB N1 VDD VDD pmos_slvt nfin=10
* holds SELB high while disarmed
Nselbhold SELB armed VDD VDD pmos_lvt nfin=2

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
* Load every ring phase like P1 and N1 (22 fins), so that the selgen and divider loads do not skew the ring's phases.
* P0 carries no other load
Nbalancep0p balancep0 P0 VDD VDD pmos_slvt nfin=12
* P0 carries no other load
Nbalancep0n balancep0 P0 VSS VSS nmos_slvt nfin=10
* N0 carries no other load
Nbalancen0p balancen0 N0 VDD VDD pmos_slvt nfin=12
* N0 carries no other load
Nbalancen0n balancen0 N0 VSS VSS nmos_slvt nfin=10
* tops up the divider's 16 fins on P2
Nbalancep2p balancep2 P2 VDD VDD pmos_slvt nfin=3
* tops up the divider's 16 fins on P2
Nbalancep2n balancep2 P2 VSS VSS nmos_slvt nfin=3
* tops up the divider's 16 fins on N2
Nbalancen2p balancen2 N2 VDD VDD pmos_slvt nfin=3
* tops up the divider's 16 fins on N2
Nbalancen2n balancen2 N2 VSS VSS nmos_slvt nfin=3
* tops up the arm clocks' 10 fins on P3
Nbalancep3p balancep3 P3 VDD VDD pmos_slvt nfin=6
* tops up the arm clocks' 10 fins on P3
Nbalancep3n balancep3 P3 VSS VSS nmos_slvt nfin=6
* tops up the arm and div clocks' 12 fins on N3
Nbalancen3p balancen3 N3 VDD VDD pmos_slvt nfin=5
* tops up the arm and div clocks' 12 fins on N3
Nbalancen3n balancen3 N3 VSS VSS nmos_slvt nfin=5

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
CSEL SEL VSS {cwire*wirescale}
CSELB SELB VSS {cwire*wirescale}
Cbalancep0 balancep0 VSS {cwire*wirescale}
Cbalancen0 balancen0 VSS {cwire*wirescale}
Cbalancep2 balancep2 VSS {cwire*wirescale}
Cbalancen2 balancen2 VSS {cwire*wirescale}
Cbalancep3 balancep3 VSS {cwire*wirescale}
Cbalancen3 balancen3 VSS {cwire*wirescale}

.ends selgen
