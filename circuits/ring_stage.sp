* Ring delay stage

.subckt ring_stage VDD VSS INP INN OUTP OUTN VBP VBN B4 B3 B2 B1 B0

* head and tail sources, two in series against flicker noise, slvt for headroom at ss
* The heads are three times the tails' fins, so VBP sits high enough for the bias copy that
* sets it to stay saturated.
Nheadpa headpmid VBP VDD VDD pmos_slvt nfin=48
Nheadpb headp VBP headpmid VDD pmos_slvt nfin=48
Ntailpa tailpmid VBN VSS VSS nmos_slvt nfin=16
Ntailpb tailp VBN tailpmid VSS nmos_slvt nfin=16
* inverter for OUTP, eight fins so band 00000 passes 5 GHz at ss with the core's loads
Ninvpp OUTP INP headp VDD pmos_lvt nfin=8
Ninvpn OUTP INP tailp VSS nmos_lvt nfin=8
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
* inverter for OUTN, eight fins so band 00000 passes 5 GHz at ss with the core's loads
Ninvnp OUTN INN headn VDD pmos_lvt nfin=8
Ninvnn OUTN INN tailn VSS nmos_lvt nfin=8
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
Cwheadnmid headnmid VSS {cwire*wirescale}
Cwheadn headn VSS {cwire*wirescale}
Cwtailnmid tailnmid VSS {cwire*wirescale}
Cwtailn tailn VSS {cwire*wirescale}

.ends ring_stage
