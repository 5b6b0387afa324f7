* Loop filter

.subckt lpf VDD VSS VCTRL ACQ

* Build the filter
C2 VCTRL VSS {25f*cscale}
R1 VCTRL zero {150k*rscale}
C1 zero VSS {250f*cscale}

* Invert ACQ
* minimum size, static line
Nacqb_p acqb ACQ VDD VDD pmos_rvt nfin=2
Nacqb_n acqb ACQ VSS VSS nmos_rvt nfin=2

* Short R1 when tracking
* low threshold and 12 fins, so that C1 follows a preset of VCTRL within 2 ns
Nbypass_n VCTRL acqb zero VSS nmos_lvt nfin=12
Nbypass_p VCTRL ACQ zero VDD pmos_lvt nfin=12

* Add wire loads
Cw_zero zero VSS {cwire*wirescale}
Cw_acqb acqb VSS {cwire*wirescale}

.ends lpf
