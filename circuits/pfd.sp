* Phase-frequency detector

.subckt pfd VDD VSS REF DIV UP UPB DN DNB

* reference side, precharge node
* slvt, two fins each, to keep the reset pulse under 40 ps at ss (the upper precharge device
* below is rvt)
Nrefchargep1 refcharge reset VDD VDD pmos_slvt nfin=2
* The upper precharge device and the keeper are regular threshold: after the reset the node
* floats low for the rest of REF's high half, and two off low-threshold PMOS leaked it up by
* 0.19 V/ns at ss_125c until UP fired again 1.5 ns after the edge. With these two at rvt the
* reset switch's own leakage holds it near 0 V; precharge has REF's whole low half.
Nrefchargep2 refx REF refcharge VDD pmos_rvt nfin=2
Nrefclear refx reset VSS VSS nmos_slvt nfin=2
* one-fin keeper holds the precharge node while UP is asserted
Nrefkeep refx refy VDD VDD pmos_rvt nfin=1

* reference side, evaluate node
Nrefyp refy refx VDD VDD pmos_slvt nfin=2
Nrefyn1 refy REF refmid VSS nmos_slvt nfin=2
Nrefyn2 refmid refx VSS VSS nmos_slvt nfin=2
Nrefupn upinner refy VSS VSS nmos_slvt nfin=2
Nrefupp upinner refy VDD VDD pmos_slvt nfin=2

* divider side, precharge node
Ndivchargep1 divcharge reset VDD VDD pmos_slvt nfin=2
* regular threshold as on the reference side
Ndivchargep2 divx DIV divcharge VDD pmos_rvt nfin=2
Ndivclear divx reset VSS VSS nmos_slvt nfin=2
Ndivkeep divx divy VDD VDD pmos_rvt nfin=1

* divider side, evaluate node
Ndivyp divy divx VDD VDD pmos_slvt nfin=2
Ndivyn1 divy DIV divmid VSS nmos_slvt nfin=2
Ndivyn2 divmid divx VSS VSS nmos_slvt nfin=2
Ndivdnn dninner divy VSS VSS nmos_slvt nfin=2
Ndivdnp dninner divy VDD VDD pmos_slvt nfin=2

* reset gate
Nandp1 andbar upinner VDD VDD pmos_slvt nfin=1
Nandp2 andbar dninner VDD VDD pmos_slvt nfin=1
Nandn1 andbar upinner andmid VSS nmos_slvt nfin=2
Nandn2 andmid dninner VSS VSS nmos_slvt nfin=2

* reset driver
* The reset loop (gate, driver, precharge node, evaluate node, output) is five gate delays,
* so no extra delay stage is added; three fins drive the four reset gates.
Nresetn reset andbar VSS VSS nmos_slvt nfin=3
Nresetp reset andbar VDD VDD pmos_slvt nfin=3

* up outputs
* the always-on pass gate matches the inverter that makes UPB
Nuppassn UP VDD upinner VSS nmos_slvt nfin=2
Nuppassp UP VSS upinner VDD pmos_slvt nfin=2
Nupbn UPB upinner VSS VSS nmos_slvt nfin=2
Nupbp UPB upinner VDD VDD pmos_slvt nfin=2

* down outputs
Ndnpassn DN VDD dninner VSS nmos_slvt nfin=2
Ndnpassp DN VSS dninner VDD pmos_slvt nfin=2
Ndnbn DNB dninner VSS VSS nmos_slvt nfin=2
Ndnbp DNB dninner VDD VDD pmos_slvt nfin=2

* wire loads
Crefcharge refcharge VSS {cwire*wirescale}
Crefx refx VSS {cwire*wirescale}
Crefy refy VSS {cwire*wirescale}
Crefmid refmid VSS {cwire*wirescale}
Cupinner upinner VSS {cwire*wirescale}
Cdivcharge divcharge VSS {cwire*wirescale}
Cdivx divx VSS {cwire*wirescale}
Cdivy divy VSS {cwire*wirescale}
Cdivmid divmid VSS {cwire*wirescale}
Cdninner dninner VSS {cwire*wirescale}
Candbar andbar VSS {cwire*wirescale}
Candmid andmid VSS {cwire*wirescale}
Creset reset VSS {cwire*wirescale}
Cup UP VSS {cwire*wirescale}
Cupb UPB VSS {cwire*wirescale}
Cdn DN VSS {cwire*wirescale}
Cdnb DNB VSS {cwire*wirescale}

.ends pfd
