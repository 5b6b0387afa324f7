* Divide-by-8-to-15 chain

.subckt divider VDD VSS CKP CKN NSEL2 NSEL1 NSEL0 MOUT
Xfirst VDD VSS CKP CKN mod1 MOUT NSEL0 clock2 tspc23
Xsecond VDD VSS clock2 mod2 mod1 NSEL1 clock3 div23
Xthird VDD VSS clock3 VDD mod2 NSEL2 clock4 div23
Cmod1 mod1 VSS {cwire*wirescale}
Cmod2 mod2 VSS {cwire*wirescale}
Cclock2 clock2 VSS {cwire*wirescale}
Cclock3 clock3 VSS {cwire*wirescale}
Cclock4 clock4 VSS {cwire*wirescale}
.ends divider
