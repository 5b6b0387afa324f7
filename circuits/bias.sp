* Ring and pump bias

.subckt bias VDD VSS IREF VCTRL EN VBP VBN VBPCP VBNCP

* enable inverter, minimum size
Nenablep ENB EN VDD VDD pmos_rvt nfin=1
Nenablen ENB EN VSS VSS nmos_rvt nfin=1

* reference diode, two in series like the ring sources
Nrefa IREF IREF refmid VSS nmos_lvt nfin=2
Nrefb refmid IREF VSS VSS nmos_lvt nfin=2
* pull the reference gate low when disabled
Nrefoff IREF ENB VSS VSS nmos_rvt nfin=1

* fixed share, half of IREF
Nfixa sum IREF fixmid VSS nmos_lvt nfin=1
Nfixb fixmid IREF VSS VSS nmos_lvt nfin=1

* enable switch, wide so that it drops a few millivolts
Nvienable sum EN vidrain VSS nmos_slvt nfin=16
* V-to-I, wide slvt device so that its gate-source drop stays small at 0.2 V
Nvi vidrain VCTRL visource VSS nmos_slvt nfin=16
* transconductance resistor
* 5 kOhm rather than 10 kOhm, so the fastest band still gains speed at the top of the window at ss.
Rgain visource VSS {5e+03*rscale}

* summing diode, slvt to leave headroom for the V-to-I, stacked like its mirrors
Nsuma summid sum VDD VDD pmos_slvt nfin=16
Nsumb sum sum summid VDD pmos_slvt nfin=16
* pull the summing gate high when disabled
Nsumoff sum EN VDD VDD pmos_rvt nfin=1

* mirror into the NMOS diode, 3 times the summed current
* One device rather than a stack, because its output conductance lifts the ring current with
* VDD by about as much as the ring's own delay falls, so K_s stays small.
Nmirror VBN sum VDD VDD pmos_slvt nfin=24
* VBN diode, the stacked slvt tail device scaled down
Nbna VBN VBN bnmid VSS nmos_slvt nfin=10
Nbnb bnmid VBN VSS VSS nmos_slvt nfin=10
* hold VBN low when disabled
Nbnoff VBN ENB VSS VSS nmos_rvt nfin=1
* hold VBN against kickback from the tails
Cbn VBN VSS {40e-15*cscale}

* copy of 1.2 times the VBN diode current into the VBP diode
Nmna mnmid VBN VSS VSS nmos_slvt nfin=12
Nmnb VBP VBN mnmid VSS nmos_slvt nfin=12
* VBP diode, the stacked slvt head device scaled down
* It is wide for a small source-gate drop, which keeps VBP high enough for the copy above to
* stay in saturation at ss, where its supply sensitivity would otherwise double.
Nbpa bpmid VBP VDD VDD pmos_slvt nfin=36
Nbpb VBP VBP bpmid VDD pmos_slvt nfin=36
* hold VBP high when disabled
Nbpoff VBP EN VDD VDD pmos_rvt nfin=1
* tie VBP to VDD so that the heads follow supply ripple
Cbp VBP VDD {40e-15*cscale}

* pump unit current, a quarter of the summed current
Ncpna cpnmid sum VDD VDD pmos_slvt nfin=4
Ncpnb VBNCP sum cpnmid VDD pmos_slvt nfin=4
* pump NMOS unit diode
Ncpndiode VBNCP VBNCP VSS VSS nmos_rvt nfin=2
Ncpnoff VBNCP ENB VSS VSS nmos_rvt nfin=1
Ccpn VBNCP VSS {20e-15*cscale}

* copy of the NMOS unit current into the PMOS unit diode
Ncpp VBPCP VBNCP VSS VSS nmos_rvt nfin=2
* pump PMOS unit diode
Ncppdiode VBPCP VBPCP VDD VDD pmos_rvt nfin=2
Ncppoff VBPCP EN VDD VDD pmos_rvt nfin=1
Ccpp VBPCP VDD {20e-15*cscale}

* wire loads
CwENB ENB VSS {cwire*wirescale}
Cwrefmid refmid VSS {cwire*wirescale}
Cwfixmid fixmid VSS {cwire*wirescale}
Cwvidrain vidrain VSS {cwire*wirescale}
Cwvisource visource VSS {cwire*wirescale}
Cwsummid summid VSS {cwire*wirescale}
Cwsum sum VSS {cwire*wirescale}
Cwcpnmid cpnmid VSS {cwire*wirescale}
Cwbpmid bpmid VSS {cwire*wirescale}
Cwmnmid mnmid VSS {cwire*wirescale}
Cwbnmid bnmid VSS {cwire*wirescale}
CwVBP VBP VSS {cwire*wirescale}
CwVBN VBN VSS {cwire*wirescale}
CwVBPCP VBPCP VSS {cwire*wirescale}
CwVBNCP VBNCP VSS {cwire*wirescale}

.ends bias
