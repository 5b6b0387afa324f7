* Ring delay stage

.subckt ring_stage VDD VSS INP INN OUTP OUTN VBP VBN B4 B3 B2 B1 B0

* head and tail sources, two in series against flicker noise, wide for low overdrive
Nheadpa headpmid VBP VDD VDD pmos_lvt nfin=20
Nheadpb headp VBP headpmid VDD pmos_lvt nfin=20
Ntailpa tailpmid VBN VSS VSS nmos_lvt nfin=16
Ntailpb tailp VBN tailpmid VSS nmos_lvt nfin=16
* inverter for OUTP, sized from delay runs for 5 GHz in band 00000 at ss
Ninvpp OUTP INP headp VDD pmos_lvt nfin=5
Ninvpn OUTP INP tailp VSS nmos_lvt nfin=5
* cross-coupled pair, strong enough to break the all-equal latched state
Nlatchpp OUTP OUTN headp VDD pmos_lvt nfin=2
Nlatchpn OUTP OUTN tailp VSS nmos_lvt nfin=2
* band capacitors on OUTP, switch fins scaled with the capacitor
* Each capacitor node keeps a 1 GOhm bleed to VSS, because with its switch off the node
* has no DC path and the operating point fails.
Nswitchp4 OUTP B4 capp4 VSS nmos_rvt nfin=16
Cbandp4 capp4 VSS {1.44e-15*cscale}
Rbleedp4 capp4 VSS {1e9*rscale}
Nswitchp3 OUTP B3 capp3 VSS nmos_rvt nfin=8
Cbandp3 capp3 VSS {0.72e-15*cscale}
Rbleedp3 capp3 VSS {1e9*rscale}
Nswitchp2 OUTP B2 capp2 VSS nmos_rvt nfin=4
Cbandp2 capp2 VSS {0.36e-15*cscale}
Rbleedp2 capp2 VSS {1e9*rscale}
Nswitchp1 OUTP B1 capp1 VSS nmos_rvt nfin=2
Cbandp1 capp1 VSS {0.18e-15*cscale}
Rbleedp1 capp1 VSS {1e9*rscale}
Nswitchp0 OUTP B0 capp0 VSS nmos_rvt nfin=1
Cbandp0 capp0 VSS {0.09e-15*cscale}
Rbleedp0 capp0 VSS {1e9*rscale}

* head and tail sources, two in series against flicker noise, wide for low overdrive
Nheadna headnmid VBP VDD VDD pmos_lvt nfin=20
Nheadnb headn VBP headnmid VDD pmos_lvt nfin=20
Ntailna tailnmid VBN VSS VSS nmos_lvt nfin=16
Ntailnb tailn VBN tailnmid VSS nmos_lvt nfin=16
* inverter for OUTN, sized from delay runs for 5 GHz in band 00000 at ss
Ninvnp OUTN INN headn VDD pmos_lvt nfin=5
Ninvnn OUTN INN tailn VSS nmos_lvt nfin=5
* cross-coupled pair, strong enough to break the all-equal latched state
Nlatchnp OUTN OUTP headn VDD pmos_lvt nfin=2
Nlatchnn OUTN OUTP tailn VSS nmos_lvt nfin=2
* band capacitors on OUTN, switch fins scaled with the capacitor
* Each capacitor node keeps a 1 GOhm bleed to VSS, because with its switch off the node
* has no DC path and the operating point fails.
Nswitchn4 OUTN B4 capn4 VSS nmos_rvt nfin=16
Cbandn4 capn4 VSS {1.44e-15*cscale}
Rbleedn4 capn4 VSS {1e9*rscale}
Nswitchn3 OUTN B3 capn3 VSS nmos_rvt nfin=8
Cbandn3 capn3 VSS {0.72e-15*cscale}
Rbleedn3 capn3 VSS {1e9*rscale}
Nswitchn2 OUTN B2 capn2 VSS nmos_rvt nfin=4
Cbandn2 capn2 VSS {0.36e-15*cscale}
Rbleedn2 capn2 VSS {1e9*rscale}
Nswitchn1 OUTN B1 capn1 VSS nmos_rvt nfin=2
Cbandn1 capn1 VSS {0.18e-15*cscale}
Rbleedn1 capn1 VSS {1e9*rscale}
Nswitchn0 OUTN B0 capn0 VSS nmos_rvt nfin=1
Cbandn0 capn0 VSS {0.09e-15*cscale}
Rbleedn0 capn0 VSS {1e9*rscale}

* wire loads
CwOUTP OUTP VSS {cwire*wirescale}
CwOUTN OUTN VSS {cwire*wirescale}
Cwheadpmid headpmid VSS {cwire*wirescale}
Cwheadp headp VSS {cwire*wirescale}
Cwtailpmid tailpmid VSS {cwire*wirescale}
Cwtailp tailp VSS {cwire*wirescale}
Cwcapp4 capp4 VSS {cwire*wirescale}
Cwcapp3 capp3 VSS {cwire*wirescale}
Cwcapp2 capp2 VSS {cwire*wirescale}
Cwcapp1 capp1 VSS {cwire*wirescale}
Cwcapp0 capp0 VSS {cwire*wirescale}
Cwheadnmid headnmid VSS {cwire*wirescale}
Cwheadn headn VSS {cwire*wirescale}
Cwtailnmid tailnmid VSS {cwire*wirescale}
Cwtailn tailn VSS {cwire*wirescale}
Cwcapn4 capn4 VSS {cwire*wirescale}
Cwcapn3 capn3 VSS {cwire*wirescale}
Cwcapn2 capn2 VSS {cwire*wirescale}
Cwcapn1 capn1 VSS {cwire*wirescale}
Cwcapn0 capn0 VSS {cwire*wirescale}

.ends ring_stage
