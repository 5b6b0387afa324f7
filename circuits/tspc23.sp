* First divide-by-2/3 cell

.subckt tspc23 VDD VSS CKP CKN MIN MOUT P OUT

* first flip-flop, pseudo-NMOS stage
* weak clocked load, sets the ratioed low level
* Use rvt for the load, because in band 11111 P2 and N2 cross near 0.28 V. An lvt load stayed on
* for tens of picoseconds after CKN had cut the pull-down and charged x above the evaluate threshold.
Nload1 x1 CKP VDD VDD pmos_rvt nfin=1
* Put the CKN device on top, so x1 is cut from the whole pull-down network while CKP is high.
* Below x1 it would let q1 and q2, which change just after the edge, move x1 by charge sharing before y1 has settled.
* carries both branches
Ncut1 x1 CKN pull1 VSS nmos_lvt nfin=5
* feedback pull-down, with the cut device four times the load
Nfeed1 pull1 q1 VSS VSS nmos_lvt nfin=4
* swallow stack, wide against its series resistance
Nswallow1 pull1 q2 swallow1a VSS nmos_lvt nfin=5
* swallow stack
Nswallow2 swallow1a P swallow1b VSS nmos_lvt nfin=5
* swallow stack
Nswallow3 swallow1b MIN VSS VSS nmos_lvt nfin=5

* first flip-flop, N-precharged stage
* precharge within the low half period
Nprecharge1 y1 CKP VDD VDD pmos_lvt nfin=2
* x1 above the clock device, so y1 never shares charge with the tail
Neval1 y1 x1 y1tail VSS nmos_lvt nfin=2
* evaluate foot
Nfoot1 y1tail CKP VSS VSS nmos_lvt nfin=2

* first flip-flop, inverter of x1
* minimum, drives two gates
Nxinvp1 xb1 x1 VDD VDD pmos_lvt nfin=1
* minimum, drives two gates
Nxinvn1 xb1 x1 VSS VSS nmos_lvt nfin=1

* first flip-flop, output stage
* drives two pull-downs and wire
Nrise1 q1 y1 VDD VDD pmos_lvt nfin=2
* clock on top isolates q1 while y1 precharges
Nfall1 q1 CKP q1mid VSS nmos_lvt nfin=3
* three-high stack
Nfall2 q1mid y1 q1tail VSS nmos_lvt nfin=3
* cut off by x1 before precharge ends
Nfall3 q1tail xb1 VSS VSS nmos_lvt nfin=3
* parallel device holds q1mid high against charge sharing
Nshare1 q1mid xb1 VDD VDD pmos_lvt nfin=1

* second flip-flop, pseudo-NMOS stage
* weak clocked load, rvt as in the first flip-flop
Nload2 x2 CKP VDD VDD pmos_rvt nfin=1
* cuts x2 from its pull-down while CKP is high
Ncut2 x2 CKN pull2 VSS nmos_lvt nfin=4
* four times the load with the cut device
Nfeed2 pull2 q1 VSS VSS nmos_lvt nfin=4

* second flip-flop, N-precharged stage
* as in the first flip-flop
Nprecharge2 y2 CKP VDD VDD pmos_lvt nfin=2
* as in the first flip-flop
Neval2 y2 x2 y2tail VSS nmos_lvt nfin=2
* as in the first flip-flop
Nfoot2 y2tail CKP VSS VSS nmos_lvt nfin=2

* second flip-flop, inverter of x2
* minimum
Nxinvp2 xb2 x2 VDD VDD pmos_lvt nfin=1
* minimum
Nxinvn2 xb2 x2 VSS VSS nmos_lvt nfin=1

* second flip-flop, output stage
* drives one inverter
Nrise2 q2b y2 VDD VDD pmos_lvt nfin=2
* as in the first flip-flop
Nfall4 q2b CKP q2mid VSS nmos_lvt nfin=3
* as in the first flip-flop
Nfall5 q2mid y2 q2tail VSS nmos_lvt nfin=3
* as in the first flip-flop
Nfall6 q2tail xb2 VSS VSS nmos_lvt nfin=3
* as in the first flip-flop
Nshare2 q2mid xb2 VDD VDD pmos_lvt nfin=1

* true q2
* drives the swallow stack, the mod gate and OUT
Nq2p q2 q2b VDD VDD pmos_lvt nfin=2
* drives the swallow stack, the mod gate and OUT
Nq2n q2 q2b VSS VSS nmos_lvt nfin=2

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
* drives selgen
Nmoutp MOUT moutb VDD VDD pmos_rvt nfin=2
* drives selgen
Nmoutn MOUT moutb VSS VSS nmos_rvt nfin=2

* Load CKN with the same gates as CKP, so the ring's pair stays balanced.
* six clocked pmos fins on CKP, none on CKN
Nbalancep balance CKN VDD VDD pmos_lvt nfin=6
* ten clocked nmos fins on CKP, nine on CKN
Nbalancen balance CKN VSS VSS nmos_lvt nfin=1

* wire loads
Cx1 x1 VSS {cwire*wirescale}
Cy1 y1 VSS {cwire*wirescale}
Cxb1 xb1 VSS {cwire*wirescale}
Cq1 q1 VSS {cwire*wirescale}
Cswallow1a swallow1a VSS {cwire*wirescale}
Cswallow1b swallow1b VSS {cwire*wirescale}
Cpull1 pull1 VSS {cwire*wirescale}
Cpull2 pull2 VSS {cwire*wirescale}
Cy1tail y1tail VSS {cwire*wirescale}
Cq1mid q1mid VSS {cwire*wirescale}
Cq1tail q1tail VSS {cwire*wirescale}
Cx2 x2 VSS {cwire*wirescale}
Cy2 y2 VSS {cwire*wirescale}
Cxb2 xb2 VSS {cwire*wirescale}
Cq2b q2b VSS {cwire*wirescale}
Cy2tail y2tail VSS {cwire*wirescale}
Cq2mid q2mid VSS {cwire*wirescale}
Cq2tail q2tail VSS {cwire*wirescale}
Cq2 q2 VSS {cwire*wirescale}
Cmoutb moutb VSS {cwire*wirescale}
Cmodmid modmid VSS {cwire*wirescale}
CMOUT MOUT VSS {cwire*wirescale}
COUT OUT VSS {cwire*wirescale}
Cbalance balance VSS {cwire*wirescale}

.ends tspc23
