* Clock buffer

.subckt clkbuf VDD VSS IN OUT

* first inverter
* four fins keep the ring's load below one kit INVx2
Nfirstn middle IN VSS VSS nmos_rvt nfin=4
Nfirstp middle IN VDD VDD pmos_rvt nfin=4

* second inverter
* twelve fins drive the BUFx24 input at fanout one
Nsecondn OUT middle VSS VSS nmos_rvt nfin=12
Nsecondp OUT middle VDD VDD pmos_rvt nfin=12

* wire loads
Cmiddle middle VSS {cwire*wirescale}
Cout OUT VSS {cwire*wirescale}

.ends clkbuf
