* Band capacitor unit

* A bit is a count of identical units, each with a one-fin switch, its capacitor and its own
* wire, drawn side by side, so the band code stays monotonic whatever the parasitics are.
.subckt band_unit VDD VSS OUT B units=1
Nswitch OUT B cap VSS nmos_rvt nfin={units}
Cband cap VSS {units*0.2e-15*cscale}
* Keep a 1 GOhm bleed to VSS, because with the switch off the node has no DC path and the
* operating point fails.
Rbleed cap VSS {1e9*rscale}
Cwcap cap VSS {units*cwire*wirescale}
.ends band_unit
