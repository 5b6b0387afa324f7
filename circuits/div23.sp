* Divide-by-2/3 cell, static

.subckt div23 VDD VSS CK MIN MOUT P OUT

* local clocks
* drives eight clock gates
Nckbp ckb CK VDD VDD pmos_lvt nfin=2
* drives eight clock gates
Nckbn ckb CK VSS VSS nmos_lvt nfin=2
* drives eight clock gates
Nckdp ckd ckb VDD VDD pmos_lvt nfin=2
* drives eight clock gates
Nckdn ckd ckb VSS VSS nmos_lvt nfin=2

* next state, not (q1 or q2 and P and MIN)
* feedback pull-up in series with the stack
Nnextp1 d1 q1 nextup VDD pmos_lvt nfin=2
* parallel pull-ups
Nnextp2 nextup q2 VDD VDD pmos_lvt nfin=2
* parallel pull-ups
Nnextp3 nextup P VDD VDD pmos_lvt nfin=2
* parallel pull-ups
Nnextp4 nextup MIN VDD VDD pmos_lvt nfin=2
* single pull-down
Nnextn1 d1 q1 VSS VSS nmos_lvt nfin=1
* three-high stack
Nnextn2 d1 q2 nexta VSS nmos_lvt nfin=2
* three-high stack
Nnextn3 nexta P nextb VSS nmos_lvt nfin=2
* three-high stack
Nnextn4 nextb MIN VSS VSS nmos_lvt nfin=2

* first flip-flop, master
* minimum transmission gate
Nmastergaten1 master1 ckb d1 VSS nmos_lvt nfin=1
* minimum transmission gate
Nmastergatep1 master1 ckd d1 VDD pmos_lvt nfin=1
* drives the slave gate and the keeper
Nmasterinvp1 master1b master1 VDD VDD pmos_lvt nfin=1
* drives the slave gate and the keeper
Nmasterinvn1 master1b master1 VSS VSS nmos_lvt nfin=1
* weak keeper
Nmasterkeepp1 masterup1 master1b VDD VDD pmos_lvt nfin=1
* weak keeper
Nmasterkeepp2 master1 ckb masterup1 VDD pmos_lvt nfin=1
* weak keeper
Nmasterkeepn2 master1 ckd masterdown1 VSS nmos_lvt nfin=1
* weak keeper
Nmasterkeepn1 masterdown1 master1b VSS VSS nmos_lvt nfin=1

* first flip-flop, slave
* minimum transmission gate
Nslavegaten1 slave1 ckd master1b VSS nmos_lvt nfin=1
* minimum transmission gate
Nslavegatep1 slave1 ckb master1b VDD pmos_lvt nfin=1
* drives the next-state gate and the second flip-flop
Nslaveinvp1 q1 slave1 VDD VDD pmos_lvt nfin=2
* drives the next-state gate and the second flip-flop
Nslaveinvn1 q1 slave1 VSS VSS nmos_lvt nfin=2
* weak keeper
Nslavekeepp1 slaveup1 q1 VDD VDD pmos_lvt nfin=1
* weak keeper
Nslavekeepp2 slave1 ckd slaveup1 VDD pmos_lvt nfin=1
* weak keeper
Nslavekeepn2 slave1 ckb slavedown1 VSS nmos_lvt nfin=1
* weak keeper
Nslavekeepn1 slavedown1 q1 VSS VSS nmos_lvt nfin=1

* second flip-flop, master
* minimum transmission gate
Nmastergaten2 master2 ckb q1 VSS nmos_lvt nfin=1
* minimum transmission gate
Nmastergatep2 master2 ckd q1 VDD pmos_lvt nfin=1
* drives the slave gate and the keeper
Nmasterinvp2 master2b master2 VDD VDD pmos_lvt nfin=1
* drives the slave gate and the keeper
Nmasterinvn2 master2b master2 VSS VSS nmos_lvt nfin=1
* weak keeper
Nmasterkeepp3 masterup2 master2b VDD VDD pmos_lvt nfin=1
* weak keeper
Nmasterkeepp4 master2 ckb masterup2 VDD pmos_lvt nfin=1
* weak keeper
Nmasterkeepn4 master2 ckd masterdown2 VSS nmos_lvt nfin=1
* weak keeper
Nmasterkeepn3 masterdown2 master2b VSS VSS nmos_lvt nfin=1

* second flip-flop, slave
* minimum transmission gate
Nslavegaten2 slave2 ckd master2b VSS nmos_lvt nfin=1
* minimum transmission gate
Nslavegatep2 slave2 ckb master2b VDD pmos_lvt nfin=1
* drives the stack, the mod gate and OUT
Nslaveinvp2 q2 slave2 VDD VDD pmos_lvt nfin=2
* drives the stack, the mod gate and OUT
Nslaveinvn2 q2 slave2 VSS VSS nmos_lvt nfin=2
* weak keeper
Nslavekeepp3 slaveup2 q2 VDD VDD pmos_lvt nfin=1
* weak keeper
Nslavekeepp4 slave2 ckd slaveup2 VDD pmos_lvt nfin=1
* weak keeper
Nslavekeepn4 slave2 ckb slavedown2 VSS nmos_lvt nfin=1
* weak keeper
Nslavekeepn3 slavedown2 q2 VSS VSS nmos_lvt nfin=1

* output clock, rising when q2 falls
* drives the next cell's clock
Noutp OUT q2 VDD VDD pmos_lvt nfin=2
* drives the next cell's clock
Noutn OUT q2 VSS VSS nmos_lvt nfin=2

* modulus out, MIN and q2
* light load
Nmodp1 moutb MIN VDD VDD pmos_rvt nfin=1
* light load
Nmodp2 moutb q2 VDD VDD pmos_rvt nfin=1
* series pair
Nmodn1 moutb q2 modmid VSS nmos_rvt nfin=2
* series pair
Nmodn2 modmid MIN VSS VSS nmos_rvt nfin=2
* drives the faster cell's stack
Nmoutp MOUT moutb VDD VDD pmos_rvt nfin=2
* drives the faster cell's stack
Nmoutn MOUT moutb VSS VSS nmos_rvt nfin=2

* wire loads
Cckb ckb VSS {cwire*wirescale}
Cckd ckd VSS {cwire*wirescale}
Cd1 d1 VSS {cwire*wirescale}
Cnextup nextup VSS {cwire*wirescale}
Cnexta nexta VSS {cwire*wirescale}
Cnextb nextb VSS {cwire*wirescale}
Cmaster1 master1 VSS {cwire*wirescale}
Cmaster1b master1b VSS {cwire*wirescale}
Cmasterup1 masterup1 VSS {cwire*wirescale}
Cmasterdown1 masterdown1 VSS {cwire*wirescale}
Cslave1 slave1 VSS {cwire*wirescale}
Cq1 q1 VSS {cwire*wirescale}
Cslaveup1 slaveup1 VSS {cwire*wirescale}
Cslavedown1 slavedown1 VSS {cwire*wirescale}
Cmaster2 master2 VSS {cwire*wirescale}
Cmaster2b master2b VSS {cwire*wirescale}
Cmasterup2 masterup2 VSS {cwire*wirescale}
Cmasterdown2 masterdown2 VSS {cwire*wirescale}
Cslave2 slave2 VSS {cwire*wirescale}
Cq2 q2 VSS {cwire*wirescale}
Cslaveup2 slaveup2 VSS {cwire*wirescale}
Cslavedown2 slavedown2 VSS {cwire*wirescale}
Cmoutb moutb VSS {cwire*wirescale}
Cmodmid modmid VSS {cwire*wirescale}
CMOUT MOUT VSS {cwire*wirescale}
COUT OUT VSS {cwire*wirescale}

.ends div23
