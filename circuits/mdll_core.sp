* moth-inject core
.subckt mdll_core VDD VSS REFIN IREF VPRE T5 T4 T3 T2 T1 T0 B4 B3 B2 B1 B0 NSEL2 NSEL1 NSEL0
+ PDAC3 PDAC2 PDAC1 PDAC0 SDLY4 SDLY3 SDLY2 SDLY1 SDLY0
+ INJ_EN SKIP FORCE GCALUP GCALDN CNT_EN ACQ PRESET CP_EN BIAS_EN
+ CLKOUT EARLY SLIP Q3 Q2 Q1 Q0 CARRY

* reference path
xrefpath VDD VSS REFIN T5 T4 T3 T2 T1 T0 REFP REFN REFD refpath

* oscillator and its bias
xring VDD VSS REFP REFN SEL SELB VBP VBN B4 B3 B2 B1 B0 P0 P1 P2 P3 N0 N1 N2 N3 ring
xbias VDD VSS IREF VCTRL BIAS_EN VBP VBN VBPCP VBNCP bias

* divider, select logic and prescaler
xdivider VDD VSS P2 N2 NSEL2 NSEL1 NSEL0 MOUT divider
xselgen VDD VSS P0 P1 P2 P3 N0 N1 N2 N3 MOUT INJ_EN SKIP FORCE SEL SELB DIV selgen
* The logic takes each count as the difference of two readings, so the clear is not used.
xprescale VDD VSS P2 CNT_EN VSS Q3 Q2 Q1 Q0 CARRY prescale

* tracking loop
xpfd VDD VSS REFD DIV UP UPB DN DNB pfd
xcp VDD VSS UP UPB DN DNB VBPCP VBNCP PDAC3 PDAC2 PDAC1 PDAC0 GCALUP GCALDN ACQ PRESET VPRE CP_EN VCTRL cp
xlpf VDD VSS VCTRL ACQ lpf

* injection detector on the mux output
xipd VDD VSS P0 N0 REFP REFN REFD DIV SDLY4 SDLY3 SDLY2 SDLY1 SDLY0 EARLY SLIP ipd

* output
xclkbuf VDD VSS N0 CLKOUT clkbuf
.ends
