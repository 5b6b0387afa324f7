* moth-inject core
.subckt mdll_core VDD VSS REFIN IREF VPRE T5 T4 T3 T2 T1 T0 B4 B3 B2 B1 B0 NSEL2 NSEL1 NSEL0
+ INJ_EN ACQ PRESET CP_EN BIAS_EN CHOP CLKOUT EARLY SLIP

* reference path
xrefpath VDD VSS REFIN T5 T4 T3 T2 T1 T0 REFP REFN REFD refpath

* oscillator and its bias
xring VDD VSS REFP REFN SEL SELB VBP VBN B4 B3 B2 B1 B0 P0 P1 P2 P3 N0 N1 N2 N3 ring
xbias VDD VSS IREF VCTRL BIAS_EN VBP VBN VBPCP VBNCP bias

* divider and select logic
xdivider VDD VSS P2 N2 NSEL2 NSEL1 NSEL0 MOUT divider
xselgen VDD VSS P0 P1 P2 P3 N0 N1 N2 N3 MOUT INJ_EN SEL SELB DIV selgen

* tracking loop
xpfd VDD VSS REFD DIV UP UPB DN DNB pfd
xcp VDD VSS UP UPB DN DNB VBPCP VBNCP ACQ PRESET VPRE CP_EN VCTRL cp
xlpf VDD VSS VCTRL ACQ lpf

* injection detector, fed from the mux inputs
xipd VDD VSS N3 P3 REFP REFN REFD DIV CHOP EARLY SLIP ipd

* output
xclkbuf VDD VSS N0 CLKOUT clkbuf
.ends
