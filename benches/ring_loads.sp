* Ring loads of the core

* The instance lines are those of the core, so the ring carries its real next stages.
.subckt ring_loads VDD VSS P0 P1 P2 P3 N0 N1 N2 N3 REFP REFN SEL SELB FORCE

* divider, select logic, prescaler, injection detector and output, as in the core
xdivider VDD VSS P2 N2 NSEL2 NSEL1 NSEL0 MOUT divider
xselgen VDD VSS P0 P1 P2 P3 N0 N1 N2 N3 MOUT INJ_EN SKIP FORCE SEL SELB DIV selgen
xprescale VDD VSS P2 CNT_EN VSS Q3 Q2 Q1 Q0 CARRY prescale
xipd VDD VSS P0 N0 REFP REFN REFD DIV SDLY4 SDLY3 SDLY2 SDLY1 SDLY0 EARLY SLIP ipd
xclkbuf VDD VSS N0 CLKOUT clkbuf

* clock tree root, as in the loop bench
xroot VSS VDD CLKOUT tree BUFx24_ASAP7_75t_R
Ctree tree VSS {ctree}

* tie N to 15, SDLY to mid code, and hold injection, SKIP, the count and REFD low,
* each through a kit inverter
xnsel2 VSS VDD VSS NSEL2 INVx2_ASAP7_75t_R
xnsel1 VSS VDD VSS NSEL1 INVx2_ASAP7_75t_R
xnsel0 VSS VDD VSS NSEL0 INVx2_ASAP7_75t_R
xinjen VSS VDD VDD INJ_EN INVx2_ASAP7_75t_R
xskip VSS VDD VDD SKIP INVx2_ASAP7_75t_R
xcnten VSS VDD VDD CNT_EN INVx2_ASAP7_75t_R
xrefd VSS VDD VDD REFD INVx2_ASAP7_75t_R
xsdly4 VSS VDD VSS SDLY4 INVx2_ASAP7_75t_R
xsdly3 VSS VDD VDD SDLY3 INVx2_ASAP7_75t_R
xsdly2 VSS VDD VDD SDLY2 INVx2_ASAP7_75t_R
xsdly1 VSS VDD VDD SDLY1 INVx2_ASAP7_75t_R
xsdly0 VSS VDD VDD SDLY0 INVx2_ASAP7_75t_R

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
Cwskip SKIP VSS {cwire*wirescale}
Cwforce FORCE VSS {cwire*wirescale}
Cwcnten CNT_EN VSS {cwire*wirescale}
Cwcarry CARRY VSS {cwire*wirescale}
Cwsdly4 SDLY4 VSS {cwire*wirescale}
Cwsdly3 SDLY3 VSS {cwire*wirescale}
Cwsdly2 SDLY2 VSS {cwire*wirescale}
Cwsdly1 SDLY1 VSS {cwire*wirescale}
Cwsdly0 SDLY0 VSS {cwire*wirescale}
Cwtree tree VSS {cwire*wirescale}

.ends ring_loads
