* Injection multiplexer

.subckt inj_mux VDD VSS FBP FBN REFP REFN SEL SELB OUTP OUTN VBP VBN B4 B3 B2 B1 B0

* head and tail sources, two in series against flicker noise, slvt for headroom at ss
* The heads are three times the tails' fins, so VBP sits high enough for the bias copy that
* sets it to stay saturated.
Nheadpa headpmid VBP VDD VDD pmos_slvt nfin=48
Nheadpb headp VBP headpmid VDD pmos_slvt nfin=48
Ntailpa tailpmid VBN VSS VSS nmos_slvt nfin=16
Ntailpb tailp VBN tailpmid VSS nmos_slvt nfin=16
* reference branch, on while SEL is high, 1.6 times the stage inverter to offset the stack
Nrefswpp refpup SELB headp VDD pmos_lvt nfin=13
Nrefpp OUTP REFP refpup VDD pmos_lvt nfin=13
Nrefpn OUTP REFP refpdn VSS nmos_lvt nfin=13
Nrefswpn refpdn SEL tailp VSS nmos_lvt nfin=13
* feedback branch, a copy of the reference branch for equal delay
Nfbswpp fbpup SEL headp VDD pmos_lvt nfin=13
Nfbpp OUTP FBP fbpup VDD pmos_lvt nfin=13
Nfbpn OUTP FBP fbpdn VSS nmos_lvt nfin=13
Nfbswpn fbpdn SELB tailp VSS nmos_lvt nfin=13
* cross-coupled pair, strong enough to break the all-equal latched state
Nlatchpp OUTP OUTN headp VDD pmos_lvt nfin=2
Nlatchpn OUTP OUTN tailp VSS nmos_lvt nfin=2
* band capacitors on OUTP, binary counts of one unit
Xbandp4 VDD VSS OUTP B4 band_unit units=16
Xbandp3 VDD VSS OUTP B3 band_unit units=8
Xbandp2 VDD VSS OUTP B2 band_unit units=4
Xbandp1 VDD VSS OUTP B1 band_unit units=2
Xbandp0 VDD VSS OUTP B0 band_unit units=1

* head and tail sources, two in series against flicker noise, slvt for headroom at ss
* The heads are three times the tails' fins, so VBP sits high enough for the bias copy that
* sets it to stay saturated.
Nheadna headnmid VBP VDD VDD pmos_slvt nfin=48
Nheadnb headn VBP headnmid VDD pmos_slvt nfin=48
Ntailna tailnmid VBN VSS VSS nmos_slvt nfin=16
Ntailnb tailn VBN tailnmid VSS nmos_slvt nfin=16
* reference branch, on while SEL is high, 1.6 times the stage inverter to offset the stack
Nrefswnp refnup SELB headn VDD pmos_lvt nfin=13
Nrefnp OUTN REFN refnup VDD pmos_lvt nfin=13
Nrefnn OUTN REFN refndn VSS nmos_lvt nfin=13
Nrefswnn refndn SEL tailn VSS nmos_lvt nfin=13
* feedback branch, a copy of the reference branch for equal delay
Nfbswnp fbnup SEL headn VDD pmos_lvt nfin=13
Nfbnp OUTN FBN fbnup VDD pmos_lvt nfin=13
Nfbnn OUTN FBN fbndn VSS nmos_lvt nfin=13
Nfbswnn fbndn SELB tailn VSS nmos_lvt nfin=13
* cross-coupled pair, strong enough to break the all-equal latched state
Nlatchnp OUTN OUTP headn VDD pmos_lvt nfin=2
Nlatchnn OUTN OUTP tailn VSS nmos_lvt nfin=2
* band capacitors on OUTN, binary counts of one unit
Xbandn4 VDD VSS OUTN B4 band_unit units=16
Xbandn3 VDD VSS OUTN B3 band_unit units=8
Xbandn2 VDD VSS OUTN B2 band_unit units=4
Xbandn1 VDD VSS OUTN B1 band_unit units=2
Xbandn0 VDD VSS OUTN B0 band_unit units=1

* wire loads
CwOUTP OUTP VSS {cwire*wirescale}
CwOUTN OUTN VSS {cwire*wirescale}
Cwheadpmid headpmid VSS {cwire*wirescale}
Cwheadp headp VSS {cwire*wirescale}
Cwtailpmid tailpmid VSS {cwire*wirescale}
Cwtailp tailp VSS {cwire*wirescale}
Cwrefpup refpup VSS {cwire*wirescale}
Cwrefpdn refpdn VSS {cwire*wirescale}
Cwfbpup fbpup VSS {cwire*wirescale}
Cwfbpdn fbpdn VSS {cwire*wirescale}
Cwheadnmid headnmid VSS {cwire*wirescale}
Cwheadn headn VSS {cwire*wirescale}
Cwtailnmid tailnmid VSS {cwire*wirescale}
Cwtailn tailn VSS {cwire*wirescale}
Cwrefnup refnup VSS {cwire*wirescale}
Cwrefndn refndn VSS {cwire*wirescale}
Cwfbnup fbnup VSS {cwire*wirescale}
Cwfbndn fbndn VSS {cwire*wirescale}

.ends inj_mux
