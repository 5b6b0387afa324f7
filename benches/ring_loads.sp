* Ring loads of the core

* The instance lines are those of the core, so the ring carries its real next stages.
.subckt ring_loads VDD VSS P0 P1 P2 P3 N0 N1 N2 N3 REFP REFN SEL SELB

* divider, select logic, injection detector and output, as in the core
xdivider VDD VSS P2 N2 NSEL2 NSEL1 NSEL0 MOUT divider
xselgen VDD VSS P0 P1 P2 P3 N0 N1 N2 N3 MOUT INJ_EN SEL SELB DIV selgen
xipd VDD VSS N3 P3 REFP REFN REFD DIV CHOP EARLY SLIP ipd
xclkbuf VDD VSS N0 CLKOUT clkbuf

* clock tree root, as in the loop bench
xroot VSS VDD CLKOUT tree BUFx24_ASAP7_75t_R
Ctree tree VSS {ctree}

* tie N to 15 and hold injection, REFD and CHOP low, each through a kit inverter
xnsel2 VSS VDD VSS NSEL2 INVx2_ASAP7_75t_R
xnsel1 VSS VDD VSS NSEL1 INVx2_ASAP7_75t_R
xnsel0 VSS VDD VSS NSEL0 INVx2_ASAP7_75t_R
xinjen VSS VDD VDD INJ_EN INVx2_ASAP7_75t_R
xrefd VSS VDD VDD REFD INVx2_ASAP7_75t_R
xchop VSS VDD VDD CHOP INVx2_ASAP7_75t_R

* wire loads
Cwmout MOUT VSS {cwire*wirescale}
Cwdiv DIV VSS {cwire*wirescale}
Cwclkout CLKOUT VSS {cwire*wirescale}
Cwearly EARLY VSS {cwire*wirescale}
Cwslip SLIP VSS {cwire*wirescale}
Cwnsel2 NSEL2 VSS {cwire*wirescale}
Cwnsel1 NSEL1 VSS {cwire*wirescale}
Cwnsel0 NSEL0 VSS {cwire*wirescale}
Cwinjen INJ_EN VSS {cwire*wirescale}
Cwrefd REFD VSS {cwire*wirescale}
Cwchop CHOP VSS {cwire*wirescale}
Cwtree tree VSS {cwire*wirescale}

.ends ring_loads
