# Design failures

This page keeps the design failures that were met while the first transistor cut of the
multiplying DLL was built on the ASAP7 kit and simulated in ngspice. Each note gives the symptom
with the corner and the bench or run where it was seen, then the cause and the fix. Where no fix
has been made yet, the note says the failure is open and what is still needed.

## Ring and bias

### Ring: no operating point with a band switch off

Every deck with the ring failed its operating point (gmin and source stepping failed, all nodes
NaN) whenever a band bit was low. With its NMOS switch off, each band capacitor node has no DC
path at all, and the OSDI BSIM-CMG devices add no gmin across the channel. A 1 GOhm ideal bleed
resistor ({1e9*rscale}) now ties each capacitor node to VSS, which is negligible at the ring
frequency.

### Bias: V-to-I without headroom

The first bias moved the summed current by only 25 % across the 0.20 to 0.45 V control window.
The V-to-I drain sat on a stacked rvt PMOS diode whose gate was 0.57 V below VDD, which left
0.13 V for the enable switch, the V-to-I device and its resistor. The V-to-I now sinks from a
separate stacked slvt PMOS summing diode (gate about 0.3 V below VDD), which is mirrored into the
VBN and VBP diodes.

### Ring: first sizing too slow

Band 00000 reached only 2.6 GHz at VCTRL = 0.45 V (tt), with 39 uA of ring current. The rvt tail
and head stacks of 6 fins, at VBN near 0.45 V, starved the stage far below the 25 ps needed. The
stages now use lvt devices and wider stacks (20 head and 16 tail fins) at lower overdrive, and
three times the summed bias current is fed into the VBN diode.

### Ring: latched start

Started from P0 = N0 = 0, P1 = N1 = VDD, P2 = N2 = 0 and P3 = N3 = VDD with SEL low, the ring
stays latched at tt with the final sizes (P and N of each stage both at 0.11 V or 0.55 V). The
all-equal state is held by the main inverters, and the two-fin cross-coupled devices cannot upset
it once the lvt starving stacks were widened (with rvt stacks and five-fin inverters, two fins were
enough). This is open, since the ring starts only when SEL is held high for 0.3 ns with REFP low
and REFN high and then released, so the start-up sequence must open the mux once before band search
(a stronger cross-coupled pair costs range and was not tried with the final sizes).

### Ring bench: select logic armed when started at the bias operating point

Started with the supply up and the bias at its operating point (band 00000, VCTRL = 0.45 V,
tt_25c), the ring latched within 0.15 ns, with SEL open and stage 0 following the held
reference. With the other nodes at 0 V, the master latch of selgen's armed flip-flop handed a
high to its slave through the open clock pair, and the force path started low, which also pulls
SEL up through its force device. The ring bench now also starts the armed master high and the
force path at rest. The design's own power-up state is still open (DR-38).

### Ring: band code not monotonic

Code 10000 runs faster than 01111 (2.55 against 2.45 GHz at VCTRL = 0.20 V, tt), and 01000 runs
faster than 00111. Each capacitor node carries its own {cwire*wirescale} (0.15 fF), which does not
scale with the bit, against a unit capacitor of 0.09 fF, and doubling the switch fins per bit
(1, 2, 4, 8, 16 instead of 1, 1, 2, 4, 8) did not remove the effect. This is open and needs a unit
capacitor several times cwire, or unit cells for the upper bits. Adjacent codes still overlap by
more than 70 %, so band search only loses a step at the carries.

### Ring: measurement window too short at ff

The ring measurement at ff_m40c stopped with "ring not oscillating between 0.3 and 1.2 ns" in band
11110 or 11111. At ff and -40 C the V-to-I is nearly off at VCTRL = 0.20 V and the slow bands run
near 1.4 GHz, so a 0.9 ns window held only two crossings of P0 - N0 while the check asked for
three. The frequency is now taken from two or more crossings (one half period at the least).

### Ring: SEL-release start fails at ff

With selhold = 0.3 or 0.5 ns, benches/ring_latch.sp fails its operating point at ff_m40c ("trouble
with node iref"), so the ff_m40c measurement stops after the band sweep and the lock run. The
cause was not found, although the same deck converges at ff with SEL held low, and the tuning bench
(benches/ring_tune.sp) showed the same marginal convergence at the IREF node during its first
bring-up. This is open, and a .nodeset on the bias nodes or a real IREF source impedance in the
bench is the next thing to try.

### Ring: band 10000 faster than 01111

The band code was not monotonic at any corner. Each switched capacitor node carried its own
0.15 fF of wire, which made the low bits too heavy against their binary weight. Every bit is now
a count of identical units (circuits/band_unit.sp), each with its own switch, capacitor and wire.

### Ring: fastest band short of 5 GHz at ss_125c

With lvt stacks and 5-fin inverters the ring was drive-limited, and the bias ran out of headroom
(VBN 0.525 V), so the fastest band reached 4.71 GHz at ss_125c. The stage inverters are now 8 fins
with slvt heads and tails, and the bias diodes are slvt.

### Ring: `m=` ignored by the kit's transistors

On a subcircuit instance, ngspice's `m=` multiplies R and C but not the OSDI BSIM-CMG devices. The
band unit takes a `units` parameter that scales fins, capacitance and wire together instead.

### Ring: SEL high from a 0 V start

Decks that start from 0 V (`uic`) brought selgen up armed, with its held force set, so SEL was
high, stage 0 followed the static REF of the early passes, and the ring held a latched state. This
was seen in the ring bench at ss_125c band 31 and in the loop bench's tune pass at tt_25c. The
ring, start-up and loop decks now give selgen's flip-flops and SEL an initial condition.

### Ring: supply sensitivity above budget

K_s is 0.84 /V at ss_125c (4.6875 GHz) and -1.24 /V at ff_m40c (2.5 GHz) against the 0.6 /V
budget. At ss the head current rises with VDD about three times as fast as the tail current; at
ff the fixed share from IREF carries most of the current and does not follow VDD. This is open
(doc/attempts/ring-1.md).

### Whole loop: a 20 mV droop read as 1.1 to 1.6 /V of supply sensitivity

A 20 mV droop in the locked whole transistor loop at tt_25c moved DIV - REFD by +69.6 ps in its
first REF cycle (DR-39), and with the pump in hold the same core read 1.54 /V at tt_25c, 1.63 /V
at ss_125c and 1.12 /V at ff_m40c in the first cycle after the step, against the ring bench's
0.28, 0.92 and -0.32 /V. The response was flat over 30 REF cycles once VCTRL's own drift was taken
off, so no slow path in the bias caused it. The loop deck drives the static code levels from its
stimulus supply, which the droop did not move. Each band capacitor hangs on a one-fin NMOS switch
whose gate is the code level, so it follows the ring node only up to that level less a threshold,
and with the code held while VDD falls a larger share of the swing is loaded. A ring bench lock
run at -20 mV read 0.36 /V at tt_25c with the code on the stepped supply and 1.59 /V with it on a
fixed 0.7 V supply (1.20 /V at ff_m40c), which accounts for the core's figures. mdll_ctrl drives
the codes from the IP's own supply, so the droop bench moves the code and control levels with the
stepped supply. Note that the band switch makes K_s depend on where the code level comes from, by
about 1.2 /V at tt_25c in band 01010.

## Charge pump and filter

### Charge pump: up/down mismatch from the steering switches

The up/down mismatch was 4.6 % at VCTRL = 0.20 V (ss_125c), with the replica node 24 mV above
VCTRL. The rvt steering switches of 1 and 4 fins dropped up to 0.2 V at 5 uA a fin, which pushed
the down mirror towards triode, and the slvt mirrors of the matching amplifier gave it a
systematic offset. Slvt steering switches with twice the fins (8 and 2) and rvt mirrors in the
matching amplifier at the current density of down_gate brought the mismatch down to 1.4 %
(ss_125c).

### Charge pump: I_acq mismatch and leakage

With I_acq, the up/down mismatch was 8.5 % and 239 nA flowed into VCTRL with EN = 0 (ss_125c).
The series switches that selected the I_cp or I_acq mirror were slvt, and an off slvt switch of
8 fins leaks about a tenth of I_acq when hot. The mirrors are now selected at their gates (pass
gate to the bias, pull to the rail when off) with no switch in the drain path, which gives 3.7 %
and 8 nA.

### Loop filter: slow preset

VCTRL was still 17 mV from VPRE after 1 ns of preset (tt_25c). C1 charges through the R1 bypass
gate, whose lvt 4-fin pair had about 4 kOhm. With a bypass pair of 12 fins and a preset gate of
16 fins, VCTRL is within 0.07 mV after 2 ns at tt_25c and within 1.3 mV at ss_125c.

### Charge pump: no operating point at ff_m40c

The operating point at ff_m40c failed ("Transient op failed"), depending on which other leaves
were in the netlist. The bias diodes fed by ideal current sources have a convergence weakness at
-40 C. Both testbenches (benches/cp_match.sp and benches/cp_pulse.sp) now set a .nodeset on the
bias lines, itl1 = 1000 and rshunt = 1e12.

### Pump DAC: mirrors lost ratio with the code

Single-device mirrors in the DAC chain lost 3 to 12 % of each switched ratio as the next diode's
voltage moved with the code (the 7 to 8 step was 1.32). Every mirror and diode is now two devices
in series, and the fin ratios sit a few per cent above the ideal ones.

### Pump: matching amplifier starved at the top code

One-fin loads in the matching amplifier starved at the top code's 8.75 uA tail and left the
replica 47 mV above VCTRL at 0.45 V (ss_125c), an 11.5 % up/down mismatch. The loads are now 4 fins
(0.98 %).

### Pump: one acquisition ratio cannot serve both the count and the margin

The gain count needs a steered current of at least 0.26 I_cp, and the acquisition loop needs its
crossover under f_ref/10 with 55 degrees of margin. With the present filter no single ratio does
both (doc/attempts/cp-1.md). The calibration current has its own legs at 0.275 I_cp, and I_acq is
0.10 I_cp, where the worst margin is 38 degrees with the PFD's delay. The 55 degree target is open.

### Pump: short-pulse charges lopsided

The pump bench's pulse charges differ by 18 % at tt_25c (0.346 against 0.410 fC) and 0.217 against
0.396 fC at ff_m40c, and the charge with both pulses on rose to 0.04 to 0.07 fC. Charge injection
from the 24-fin steering switches is the likely cause. This is open.

### Pump: start transient after CP_EN

When tracking starts (PRESET falls, CP_EN rises), the gates of the I_cp mirrors are switched from
the rails onto up_ref and down_gate, and up_ref charges the up mirror's 80 fins with about an eighth
of I_cp. In a deck of the pump, bias, filter and PFD alone at tt_25c, PDAC 1 (schematic, circuits of
fbc5e76, a diagnostic deck that is not kept), the replica fell to
0 V, the dump node sagged by about 60 mV for 3 ns and down_gate dipped by 9 mV. A PFD pulse 1.6 ns
after the start moved VCTRL by −0.43 mV besides −0.10 mV at the start itself, about 20 times the
correction for a 1 ps error. A pulse 3 ns after the start took back the start's −0.13 mV, and the
charge of the next pulses at a fixed error was short of its final value by 52, 45, 18, 7 and 3 µV
as the matching loop settled. The same deck settles in about two cycles at ss_125c (PDAC 6) and
four at ff_m40c (PDAC 0, 0.27 mV at the start). The loop takes this up as a start-up error, so lock
is not at risk, but the first REF cycles after CP_EN rises are not tracking cycles yet. This is
open.

### Pump: down current high at the halved DAC's lowest code

With every pump current halved (PDAC 0 at 2.8 uA), the down current ran 5.4 % above the up current
at ss_125c, PDAC 0 and VCTRL = 0.45 V (pump bench, 25 mV sweep). The replica sat 78 mV below VCTRL.
The down mirror at half its former density needs a gate near 0.24 V there, which is as low as the
slvt N pair of the matching amplifier can pull down_gate with its tail below it. The N pair is now
lvt and both amplifier tails carry a quarter of I_cp, which gives 1.9 % at ss_125c, 0.46 % at
tt_25c and 0.31 % at ff_m40c (2.97, 0.88 and 0.33 % before the DAC was halved).

### Pump bench: net charge at lock from a cold start

The net-charge deck started from 0 V with ideal bias sources and took 20 REF cycles, 400 s of CPU a
code at tt_25c, because the pump's matching loop needs about 12 cycles to settle from a cold start.
A 5 ps step limit read the charge 56 % high. The deck now starts the pump and bias from their
operating point at the same VCTRL, runs 10 cycles at a 1 ps limit and judges the last 4, within
4 % of the long run (about 110 s at tt_25c).

### Pump in hold: VCTRL drifts

With EN and PRESET low and no calibration pulse (the pump's hold, as during the TRIM decisions),
VCTRL fell by 0.22 mV a REF cycle at tt_25c, 0.18 mV at ss_125c and 0.34 mV at ff_m40c in the
whole core, before and after a supply step alike (droop bench, fixed-V_c runs, CI codes of
0399a9b). That is about 19 nA onto C1 + C2 at tt_25c, and through K_f it moves the ring by 0.05 %
a cycle there. The drift is larger cold than hot, so junction leakage is not its cause. Its
source in the pump (the calibration legs, which this mode enables, or the dump follower) has not
been isolated, and it is open. The droop bench takes K_f times VCTRL's shift off each cycle's K_s.

## Divider and select generator

### Select generator: SEL gate with a series pull-up

SEL rose 7.6 ps after N1 at tt with two INVx2 loads on SEL, which left under 1 ps of the
T/4 - 10 ps clearance. SEL was a NOR2 of P1 and the inverted arm signal, so every rising SEL edge
went through two series PMOS. SEL is now an inverter of P1 whose PMOS source is a supply switched
by the arm signal and held by a 6 fF capacitor (SELB likewise sits on a switched ground), so each
edge sees one device.

### Divider: first cell corrupted by its own output

At ss_125c the first cell's q2 rose again about 20 ps after falling, and MOUT stretched to two or
three cycles. q1 changes just after the clock edge, and its pull-down dragged x2 low during the
evaluate phase before y2 had discharged. The pseudo-NMOS pull-down of each stage is now gated by
CKN, so x is frozen while CKP is high.

### Divider: charge sharing through the swallow stack

With the CKN device at the foot, x1 rose from 0.1 V to 0.24 V during the evaluate phase at ss_125c
and y1 half discharged, which gave a wrong count at N = 8. When q2 rose, it connected x1 to the
charged internal node of the swallow stack. The CKN device now sits directly under x1, so the
whole network is cut from x1 while CKP is high.

### Select generator: runt select pulses after the armed cycle

At ss_125c SEL rose to 0.24 V and SELB fell to 0.32 V in the cycle after each select pulse. The
switched SEL supply was discharged by an nfin=2 lvt device through its 7 fF capacitor, too slowly
for the 90° between P3 rising and the next window. The disarm devices are now nfin=6 slvt and the
hold capacitors 5 fF, and the arm flip-flops are clocked by P3/N3 directly to shorten the arm
path.

### Select generator: held-force keepers on the wrong clock phase

The held-force flip-flop's keepers were gated by the opposite phase and fought its transmission
gates, so the held force took about 100 ps to fall and SEL closed 28 to 54 ps after P1. Each
keeper is now gated on the same phases as its own gate.

### Select generator: FORCE released on P2

Releasing FORCE on P2 left 3/8 of a ring period for the flip-flop and the rail-switch buffers at
4.69 GHz. The release is now retimed on P1 falling, with half a period of budget, and `direct` and
`directb` are buffered by 6-fin inverters.

### Start-up bench: the ring leaves the latched state before FORCE

In the start-up bench the ring did not stay latched until FORCE at any corner. Only the stage
outputs had initial conditions, so the heads, tails and band capacitors started at 0 V and
pulled the outputs off the latched levels, and a 180 ps SEL pulse at ss_125c opened the mux early
(see the next note). The deck now holds the eight phases at their latched rails through switches
for the first 1.3 ns, so every inner node settles, and then lets the ring hold the state by
itself. The latch was then judged by each stage's peak-to-peak swing (under 0.2 VDD), and REF's
edges kick the latched stage 0 by about 90 mV through the mux's off REF branch, which read as a
running ring. The bench now judges how far the two outputs of a stage part (under VDD/4), and
times the first edge where stage 0's outputs part by VDD/4.

### Start-up bench: the 17-cycle FORCE run stalled on V_c's source

`benches/startup.py tt_25c full` stopped at 22.9 ns with "Timestep too small" on the branch of the
ideal source that holds V_c, with FORCE held and the ring running. The two-cycle run ends at
20.5 ns and never met it. V_c now reaches the bias through 200 Ω, as the loop deck's preset does.

### Select generator: SEL open at power-up

From 0 V selgen came up with SEL open (0.69 to 0.73 V at 50 ps) whatever INJ_EN and FORCE were,
because the held-force and armed flip-flops have no defined state while the ring gives them no
clock, and a latched ring holds both clocks of each flip-flop at one level. With REF static the
mux then held stage 0, and in band 11111 at tt_25c and ff_m40c the ring never started (DR-38).
selgen now clears both flip-flops once INJ_EN and FORCE have both been low for a few nanoseconds.
The clear is slow to set, so a running ring has already clocked the same levels in and no SEL edge
moves when INJ_EN falls (DR-45), and fast to release, well before the next arming. Its timing
node starts at 0 V, so the clear holds from power-up.

### Select generator: DIRECT up before DIRECTX during a supply ramp

With the clear in place, a 1 ns supply ramp still lifted SEL to 0.27 V at 0.34 V of supply
(tt_25c, band 11111). Below about 0.4 V the NOR that makes DIRECTX was slower than the inverter
after it, so DIRECT followed the supply up and opened SEL through its force device until the
gates woke. lvt devices in the NOR alone changed nothing. With 2 fF from DIRECTX and DIRECTB to
the supply, SEL stayed under 0.13 V through the ramp, but at ss_125c DIRECTX then rose 57 ps after
the held force fell, DIRECTB came up after P1, and a released FORCE closed SEL 38 ps after P1
instead of one gate after it. DIRECTX now carries no capacitor and has lvt pull-ups, and the 2 fF
sit on DIRECT (to ground) and DIRECTB (to the supply), which holds SEL under 0.12 V through the
ramp and closes SEL 6.7 ps after P1 at ss_125c.

### Select bench: the idle clear not set at the end of the INJ_EN record

At ss_125c the selgen bench's INJ_EN run stopped with "the idle clear does not set after INJ_EN
falls". The clear was still released 2.6 ns after INJ_EN fell, at the end of the record, which is
the intended slow setting. The run now reports the time to the end of the record as a lower bound
of the clear's delay and requires only that the clear stays released for 1.5 ns.

### Divider: MOUT too narrow for selgen in band 11111 at tt_25c

`make loop-full N=8 CORNER=tt_25c` stopped in its free run with "free run shows 0 DIV edges":
the ring ran at 2.5 GHz in band 11111 but DIV never rose. MOUT was a 48 ps pulse there (start-up
deck at N = 8, tt_25c), against one ring period (402 ps) in the select bench's N = 8 run at
2.5 GHz with kit-driven phases and 264 ps in the core in band 10000. selgen's arm flip-flop samples
MOUT on P3 and misses so short a pulse. The same loop at ff_m40c in band 11111 found DIV edges.

In band 11111 each ring output falls quickly to about 0.33 V and then waits for its partner to
rise, so P2 and N2 cross near 0.28 V and both stay below mid-supply for about 25 ps at every edge.
CKN had then already cut the pull-down of the first cell's pseudo-NMOS stages while their lvt loads
on CKP were still on, so x2 (and to a lesser degree x1) rose before the evaluate edge. y2
discharged during evaluation and q2 fell again about 35 ps after it rose. MOUT is q2 gated by the
second cell's modulus output, so it had the same width. The select bench's phases come from kit
inverters and cross near mid-supply, which is why it showed a full period. Both loads are now rvt,
which turns them off earlier on the rising CKP and passes less current while both clocks are low.

The divider bench's band run (`benches/divider.py CORNER band`, schematic) clocks the divider at
N = 8 from two ring-stage copies in band 11111 at 2.5 GHz and VCTRL = 0.315 V, and requires MOUT
to stay high for one ring period within 10 %.

| tt_25c | lvt loads (0354c5b) | rvt loads (f18a188) |
|---|---|---|
| P2 and N2 crossing (mV) | 289 | 288 |
| x2 before the evaluate edge (V) | 0.10 to 0.30 | 0.08 to 0.10 |
| MOUT high (ring periods) | 0.31 | 1.01 |

On f18a188 the run gives a crossing at 276 mV and MOUT 1.02 ring periods wide at ss_125c, and
312 mV and 1.01 ring periods at ff_m40c. On f18a188 `make loop-full N=8 CORNER=tt_25c` finds four
DIV edges in its free run and locks in band 11111 (preset 0.3186 V, DIV − REFD within 0.25 ps after
13 cycles, DJ 2.65 ps, schematic). The divider bench still counts every code at 4.6875 GHz at all
three corners, and benches/div_speed.sp still counts codes 0 and 7 right at 1.25 and 1.5 times the
ring fmax of Detector, mux and divider at the lock points in the datasheet. The ring's low crossing
itself is unchanged.

### Select generator: first skipped cycle set by the cycles since power-up

The skip phase toggled on every fall of ARM and had no reset, so the first armed cycle after SKIP
rose was skipped or injected depending on how many REF cycles had passed since power-up. The
selgen bench's skip-first runs (`benches/selgen.py tt_25c full`, schematic), which raise SKIP
twice an odd number of REF cycles apart, found the first cycle of the first pulse injected at
N = 8 (2.5 GHz) and N = 15 (4.6875 GHz) on the circuit of 39c5e32. Releasing the phase with the
REF-domain SKIP itself would race the toggle, which comes half a ring period after the replaced
edge while SKIP may arrive up to 800 ps after REFD (DR-48, DR-67). SKIP is now retimed by a
flip-flop on ARM's rising edge, the arm edge that also samples INJ_EN, and the toggle's input is
a NAND of the phase and the retimed SKIP, so the phase sits at its skip state from the first fall
of ARM with the retimed SKIP low. On c703abb every pulse drops its first armed cycle at both
launches and both N at tt_25c, ss_125c and ff_m40c, and the retimed SKIP settles 186 to 385 ps
before the fall of ARM that toggles the phase.

## Reference path

### Reference path: replica flip-flop with floating nodes

The operating point failed as soon as a kit buffer drove REFIN. With D tied high, the first two
TSPC stages of the replica flip-flop left nodes isolated between two off devices at DC. The
replica now keeps only the output stage, with the precharged node tied high, and the first two
stages are replaced by their clock load.

### Delay line: steps uneven by 0.3 ps

In the delay line sweep (benches/refpath_dcdl.sp), single steps ranged from 0.8 to 1.4 ps although
the varactors scale exactly by fins. The devices report no truncation error, so every step ran at
the 5 ps limit and edge times were interpolated over 5 ps. The sweep now runs with a 1 ps step
limit and clocks the line at 1 GHz to keep 64 codes within about five minutes.

### Delay line: loaded on both nodes

The line gave 2.1 to 2.5 ps a step at tt with 3 fins a unit, and bit 0 weighed 0.83 of its share.
The falling node's pmos varactor turns on only below VDD minus its threshold, so the two nodes
weigh differently, and the one-fin drivers made each fin count 0.36 ps. Only the rising node is
now loaded, and it is driven by two fins of pull-up.

### Delay line: not monotonic at the major carry

The steps fell from 1.1 to 0.5 ps across the codes, and code 32 came out 0.8 to 5.8 ps earlier
than code 31. The loaded node was emptied by a one-fin pull-down, so it started the next rising
edge partly charged (more so at higher codes), and the code lines, driven straight from kit
buffers, also bounced more on the larger bits. The loaded node now has three fins of pull-down,
and each bit has a local inverter pair whose last stage scales with the bit's varactors.

### Reference path: replica not reset before code 0

The REFD flip-flop copy read 0.27 ps short at code 0 because it had not been reset before the
first edge. The sweep's REF now starts one cycle early.

### Prescaler: no operating point at ff_m40c

The prescaler's margin deck found no operating point at ff_m40c, because its latches are bistable
and the clock source starts at 0 V. The deck now starts from 0 V (`uic`). Its latches settle to a
word during the lead before the first gate, since the clear is tied low as in the core.

### Prescaler bench: last time step collapsed at ss_125c

With gates of one REF period, the fast ring run at ss_125c stopped on "Timestep too small" at its
last time point, both when the run ended on the next gate's edge and 50 ps before it, and the bench
reran it at a 1.2 ps step. Both stop times were a whole number of 2 ps steps. The runs now end
51 ps before the next gate, off the step grid, and the fast run at ss_125c completes at 2 ps.

## Clock buffer and detector

The clock buffer met no failure of its own beyond the kit-cell stall under "Simulator and kit
cells" below.

### Detector: reset pulse too long

The UP and DN pulses were 54 ps wide at zero phase error (tt), and 44 ps at ss with lvt devices
(benches/pfd_phase.sp). Two extra delay inverters and rvt devices made a nine-stage reset loop.
The delay inverters were dropped (the loop is still five gate delays) and the detector uses slvt
devices, which gives 28 ps at tt and 37 ps at ss.

## Injection phase detector

### Sampler on the bare dummy outputs

With the NMOS-input StrongARM fed straight from the dummy mux outputs and clocked one inverter
after a clock dummy, the sampler stayed undecided at the REF edge and resolved on the next FB edge
instead (tt, benches/ipd_early.sp). The dummy outputs fall when REFP and FBP rise, so both inputs
had reached 0 V and turned the input pair off by the time the clock rose. Each dummy output now
passes the chopper and an inverter, so the sampler sees rising ramps, and the clock is made the
same way (dummy, always-on gate, inverter of twice the width) so that it rises with them.

### Lock window too wide

With four inverters in each W chain, the window edge was 26.1 ps at tt, which scales to about
36 ps at ss_125c (the chain alone measured 23.9, 33.5 and 17.4 ps at tt, ss and ff). The
flip-flop adds about 2 ps to the chain, and the inverter delay spreads by a factor of 1.9 from
ff_m40c to ss_125c, which leaves only a narrow band inside 12 to 26 ps. Two inverters with one
extra gate on the middle node now give 17.5, 23.8 and 13.4 ps at tt, ss and ff.

### Chopping left part of the sampler offset

With 25 mV on one sampler input device (tt), the trip points were -1.36 ps with CHOP = 0 and
+3.53 ps with CHOP = 1, so the chopped trip point moved by 1.3 ps instead of staying put. Two-fin
buffers drove both ramps to the rail before the StrongARM had regenerated, so it weighed the
static offset at full gate drive, and that weight changed with where the FB ramp sat against the
REF-timed clock. One-fin buffers now slow the ramps, so the sampler decides while both are still
moving, and the trip points became -1.28 and +0.89 ps.

### Sampler: StrongARM stall on a close decision

When the sampled edge passes during evaluation it turns one input device off, that side of the
latch floats, and a close decision stalled at 0.35 and 0.53 V for over 300 ps (tt_25c). Clocked
1-fin keepers to the tail fixed it at tt_25c and ff_m40c. At ss_125c a decision within about 1 ps
of the split still depends on the operating point, and the injection-off split fails the bench's
consistency check. This is open (doc/attempts/ipd-1.md).

### Sampler delay too long at code 0

The varactor line's off-state varactors alone gave about 19 ps, so code 0 took 45 ps against an
18 ps mux delay. The data path now passes a copy of the line at code 0.

### Sampler delay sweep: false steps

The code changed 125 ps before the REFP edge, and the MSB's 16-fin local driver had not settled,
which gave steps of 0.91 and 2.0 ps at ss_125c. The code now changes 150 ps after each edge.

### Threshold shift sign

In this kit's BSIM-CMG a positive delvtrand raises the drive: a 1-fin nmos_lvt at 0.35 V went from
6.39 to 8.53 uA with +25 mV. The ipd bench writes a threshold shift as its negative.

### Sampler input no longer a ring-stage copy

The sampler's inputs on P0 and N0 copied the ring stage input as it was (5 fins), but the ring's
stage inputs are now 8 fins, so the stage-0 load was 3 fins lighter than one stage input. The
input buffers now have 8 fins.

### Sampler delay range short of the N = 8 lock band

With injection on, EARLY's split sat at SDLY codes 20 (tt_25c), 16 (ss_125c) and 27 (ff_m40c) at
the N = 15 lock points, and beyond code 31 at the N = 8 lock points of all three corners (mux
delay 51.1, 48.9 and 56.0 ps there against 27.2, 28.7 and 28.3 ps at N = 15). The range had only
been tested in band 00000, where the mux takes about 14 ps. The mux delay at lock is set by the
lock frequency and is nearly the same at every corner, while the SDLY step and the sampler's own
offset scale with the corner, so one fixed offset cannot place both lock points inside 31 steps of
at most 1.5 ps at every corner. The step was widened to 6 fins a code and two inverters were added
to the clock path, which brings the N = 8 split inside the range at ss_125c (code 21) and onto
its last step at tt_25c (0.5 ps of room), but leaves it about 11 ps beyond the range at ff_m40c.
This is open (ipd, attempt 2).

### Ring bench: mux run ended before the REF fall's output edge

The first mux run in the ring with the real reference path stopped 0.15 ns after FORCE's REF
fall, and at N = 8 (band 11111, tt_25c) the mux output had not yet answered it, so the bench
failed. REFP reaches the mux about 0.18 ns after the REF source there. The run now takes one REF
pulse 0.1 ns after FORCE and lasts 0.8 ns after FORCE.

### EARLY and SLIP read in the REF cycle of their decision

EARLY resolved 60 to 150 ps after REFP and SLIP's DIV-side flip-flop could change anywhere in the
REF cycle, while the logic is clocked by REFD about 90 ps after REFP, so a decision was read on
the same REFD edge or the next one depending on the corner (DR-52, DR-67). In the ipd bench's
retiming run (`benches/ipd.py tt_25c`, schematic) the circuit of 39c5e32 changed EARLY and SLIP
1.55 to 1.60 ns before the REFD fall of their own REF cycle. Both are now taken by a flip-flop
pair on REFD's falling edge, so the logic reads every decision exactly one REF edge late. On
3319834 both settle 50.8, 70.7 and 37.3 ps after REFD falls at tt_25c, ss_125c and ff_m40c.

## Closed loop

### Model: tuning parabola steeper than the ring at the lock point

The model's band is a parabola through its tuning points. Through 0.200, 0.325 and 0.450 V its
K_f at the N = 15 lock point came out 2.53 /V at tt_25c (band 10) and 1.25 /V at ss_125c (band 5),
while points 25 mV either side of the preset give 2.27 and 1.11 /V, as the ring bench's lock runs
do. With the loop bench's pump codes (PDAC 3 and 7) the model's g was 0.30 and 0.27 instead of
0.27 and 0.24, which alone would put 11 to 13 % into the step comparison. The step comparison now
tunes the band at 0.300, 0.325 and 0.350 V, and the fit and the model deck take the voltages from
the figures (`benches/agreement.py tt_25c 10 3` and `ss_125c 5 7` at commit 7a34640, schematic).
The blocks bench's model still uses the wide points, so its g and bandwidth are high by about as
much until its band table carries points near each band's lock point. This is open.

### Counter model divided by 79, not 15

In the behavioural loop deck (benches/loop.sp), DIV rose on nine ring cycles in a row and then
stayed low for about 17 ns. The XSPICE flip-flops and ADC bridges of the divider and select models
kept their default 1 ns output delays, which are longer than a ring cycle. Every bridge and gate
delay is now given in picoseconds (1 to 2 ps).

### Select model gave half an injection

ARM sat at 0.35 V, DIV came 40 ps after N3 instead of 20 ps, and the loop locked with 9.4 ps of
DJ. The digital net `mout` in the select model had the name of the port MOUT (ngspice names ignore
case), so the ADC bridge wrote onto an analog net and ARM stayed unknown. The digital net was
renamed `modulus`.

### No operating point with the transistor divider

Every loop deck with the real divider failed its operating point (gmin and source stepping, then
"Transient op failed"). With the ring phases static, the dynamic nodes of the TSPC first cell have
no DC solution. The loop deck now starts with `uic` from 0 V, with PRESET holding VCTRL from the
first picosecond, and the ring is kicked by an initial condition on P0 and N0.

### Transistor ring latched from a full running state

With initial conditions on all eight phases (a snapshot 22.5 degrees into the cycle), N3 and P0
sat at VDD and the tuning pass found no edge. From 0 V internal nodes the stages settle into the
latched state of "Ring: latched start" before the set phases can travel round. Only P0 = 0 and
N0 = VDD are now set, as in the ring bench, and the ring then runs from the first nanosecond.

### Time step collapse in the detector stand-in

The divider swap stopped at 10.34 ns with "Timestep too small" on the PFD stand-in, just as REF
fell. The cause was not isolated, but the REFD ramp of the refpath stand-in had grown to 1600 V
during the REF high phase and collapsed with a 1 ps time constant, and the PFD clear came from an
ideal line delay. Both ramps now stop near 200 ps and the clear delay is an RC of 20 ps / ln 2,
and the rerun of the same swap locked.

### Transistor ring pulled by the refpath stand-in

With ring, bias, divider, selgen, cp and lpf as transistors and refpath as a stand-in, the first
injection met a -67 ps phase error instead of +10 ps, REF fell outside the SEL window and VCTRL
ran to 0.70 V. The stand-in drives REFP and REFN from ideal sources with 2 ps edges, and the REF
edges before the first injection shifted the ring's N3 edges by up to 132 ps against the free run
(8.5 ps with the transistor refpath), so the plan from the free run no longer held. The swap order
now takes refpath together with the ring, and benches/loop.py rehearses the REF edges with
injection off and shifts REF once before the lock run.

### Ring slower in the core than in the ring bench

In the transistor loop at tt_25c the ring runs about 21 % slower than in the ring bench, with band
00000 at 0.325 V giving 5.16 GHz against 6.53 GHz in the band table, so the table's lock band
01010 cannot reach 4.6875 GHz inside the control window. The core loads P2 and N2 with the divider,
all eight phases with selgen, N3 and P3 with the ipd dummies and N0 with clkbuf, where the ring
bench (benches/ring_tune.sp) put one INVx2 device pair on each phase. The ring bench now loads
every phase with an slvt gate pair sized to the core's divider and selgen load, plus the ipd
dummies on N3 and P3 and the clkbuf input on N0. Band 00010 then reaches 4.688 GHz at 0.325 V in
the bench, against 4.736 GHz in the core (tt_25c), and benches/loop.py still tunes the preset in
the deck itself.

### Settling run: phase models next to transistor blocks

The first settling run of the two-run lock bench kept only the ring, bias, divider and selgen as
models, with refpath, PFD, pump, filter, ipd and clkbuf on transistors. At tt_25c and ff_m40c
ngspice stopped with "Timestep too small" at the first injection or at the release of PRESET, on
a branch of the ring or selgen model. A softer logic threshold in the ring model did not help.
Keeping every block but the pump and the filter as a model stopped the same way, on a branch
of the PFD model at the release of PRESET. The settling run became the behavioural loop alone,
and CI now runs the whole loop on transistors instead (see "Correction check against a static
offset"). The cause inside the models is open.

### Free run cut before the slow corner's REF edge

At ss_125c the free run stopped 0.2 ns after REF was released, before REFP had risen (the
REFIN to REFP delay is about 0.2 ns there), so the bench found no REF path delay and failed. The
free run now goes on for 0.4 ns.

### Settling run outside the lock window at ss_125c

In the CI run the settling half of the two-run form at ss_125c (band 00000, lock point 0.41 V)
settled with DIV 10.5 ps ahead of REFD, just outside the 10 ps window of the lock test. The
fastest band reaches only 4.71 GHz at the top of the control window there, so the loop works
near the end of its range. Open: more ring current at the top of the window (a smaller R_G) or
a faster fastest band.

### Correction check against a static offset

In the CI run the ten transistor cycles at tt_25c went from 28.1 ps to 1.6 ps and then settled at
−2.5 ps, the static offset of the pump and detector. The correction check of the transistor run
took zero as the target, so it flagged the settled cycles as wrong-signed and the error as not
halving, and the lock row read 0. The two-run form is gone from CI. Device evaluation sets the
cost of a time step and the step limit sets the number of steps, so a 2 ps limit halves the
steps and cuts the CPU time to about 60 %. The whole transistor loop now runs in CI at every
corner, and the lock test judges its last 16 cycles.

### Coarser step limit drifts at 3 ps

At tt_25c a 3 ps step limit locked the whole transistor loop and stayed within 0.19 ps of the
1 ps run over 24 cycles, but its settled DIV − REFD crept from −2.83 to −2.38 ps and was still
moving 0.02 ps a cycle at the end, where the 1 ps and 2 ps runs were flat from the eighth cycle
on. A longer run would leave the 0.3 ps band, so CI uses 2 ps.

### Settling run: pump's matching loop from a cold start

In the first settling run on the fitted Verilog-A oscillator (tt_25c, PDAC 1) VCTRL rose by about
0.9 mV every REF cycle whatever the sign of DIV − REFD, and the error ran away. The run started
from 0 V (`uic`), and the pump's matching loop (Cmatch, 200 fF) rings for about 30 ns from there.
Both runs of the loop bench now start the pump's and the bias's inner nodes from an operating point
of the two blocks at the preset VCTRL.

### Settling run: model phase at coarse step limits

With ngspice's default trap and a 5 ps or 10 ps step limit, the settled DIV − REFD of the settling
run wandered by picoseconds between runs and from cycle to cycle, and at 10 ps the run stopped with
"Timestep too small" at the reference path's input inverter at 52.9 ns. The deck now uses gear with
a relative tolerance of 1e-4 at 5 ps, as the model deck does, and is run once more at 2 ps if its
time step collapses. A wander of about ±0.3 ps a cycle remains, so the settling criterion is a
0.5 ps band held for six cycles rather than a cycle-to-cycle limit.

### Settling run: slow approach from the plain lock point

Started at the voltage where the core runs at exactly 15 f_ref, the settling run at tt_25c needed
24 REF cycles, because the loop settles where DIV meets REFD, 1.5 mV lower, at g of about 0.2. A
short REF pulse at 0.8 ns now times the reference path, and VCTRL is preset to the frequency that
puts DIV on REFD before the first injection. The run then settled in 12 cycles.

### Fitting pass: N = 8 band 11111 does not start at tt_25c

The core started from power-up in band 11111 with INJ_EN and FORCE low and REF static does not
oscillate at 0.200, 0.325 or 0.450 V at tt_25c (`make loop` at 1efcab7): SEL opens within 0.5 ns of
power-up despite the initial conditions on selgen's flip-flops, and the mux then holds stage 0 on
the static REF. This is DR-38, and it stays open until selgen holds SEL closed while INJ_EN and
FORCE are low. The bench prints `fit_n8_ring_runs = 0` and goes on, since the ten transistor cycles
stay at N = 15. At ss_125c (band 10111) the same bench at 1efcab7 also printed 0, wrongly: SEL
opened there too but closed by 1.5 ns, and the ring then ran, later than the 1.0 to 2.0 ns window
could show. The N = 8 runs now time the ring from 2.0 to 3.5 ns.

### Fitting pass: 0.200 V window too short at ff_m40c

The first `make loop` at ff_m40c (2006a74) stopped in the fitting pass with "the core's ring does
not run in band 10000 at 0.200 V". The ring ran there at about 1.75 GHz, which left one rising
edge of N3 in the 1.0 to 2.0 ns window. The 0.200 V point is now timed from 1.0 to 3.0 ns.

### Transistor run: kick at the pump's start

The transistor run of `make loop` at tt_25c (1efcab7) holds the preset and keeps CP_EN low while
the ring runs free, and releases both half a REF cycle after the first injection. The first UP and
DN pulse after that, 1.6 ns later, dropped VCTRL by 0.6 mV against about 0.02 mV for its 7 ps error,
and the later pulses followed the pump's gain again. The counted cycles therefore still moved (7.1
and 11.0 ps), g_loop read 0.45 against the model's 0.21 and step_err_pct 89 %.

The kick comes from the pump's own start (see Pump: start transient after CP_EN), not from the
PFD, which was idle. A pulse 1.6 ns after the start meets the sagging dump node, and the pump's
charge at a fixed error then settles for about five REF cycles. The run now pairs one REF edge with
a free-run DIV edge while the pump is held, starts the pump 0.1 ns after that REFD edge, times the
ring again 1.5 ns later, and places the first injection one DIV cycle after the pair at the settled
DIV − REFD. The step response is taken against an unstepped twin of the run, because the pump's
settling still moves the loop by about 0.3 ps a cycle after the counted cycles. In
`benches/run.py loop CORNER` of 2253269 (schematic) the counted cycles at tt_25c read 5.48 and
5.70 ps (settled 4.45 ps) with VCTRL flat within 6 µV, g_loop 0.189 against the model's 0.191 and
step_err_pct 6.3 %. At ss_125c and ff_m40c step_err_pct is 15.2 %, but the counted cycles still
move (see Two-run form: the core locks above the settling run's VCTRL).

### Two-run form: the core locks above the settling run's VCTRL

The unstepped twins of the transistor runs above end at a VCTRL 0.3 mV (tt_25c, still rising),
at least 0.7 mV (ss_125c, still rising) and 0.41 mV (ff_m40c) above the settling run's, and
DIV − REFD ends 0.5, 0.8 and 1.8 ps away from it. The fitted model oscillator therefore locks at a
lower VCTRL than the core, and the transistor run starts that far from its own lock point. At
ss_125c the counted cycles read −0.11 and −0.85 ps with VCTRL rising 0.19 mV a cycle, and at
ff_m40c 13.50 and 10.11 ps. The twin takes this drift out of the step response, but at ff_m40c
step_err_pct read 20.4 % in a start that met DIV 4 ps off the settled error (140a990) and 15.2 %
in the run above. This is open. The fitting pass times the ring 1.0 to 3.0 ns after power-up, when
the bias may still be settling, which is one place to look.

### Paused runs kept every vector

The settling and transistor runs pause ngspice and clear the last stop with `delete all`, which
also drops the deck's `.save` lines. The first pause did the same before the run began, so ngspice
kept all 3,813 vectors of the core (570 MB by the end of the transistor run) and wrote them out at
every pause. The first stop now goes in without `delete all`, and at tt_25c the transistor run took
393 s of CPU for 11.6 REF cycles, against 828 s for 11.0 before.

### Pump rest point: shunted retry not taken

The error pattern of benches/spice.py began with `^\s*`, which also matches a blank line, so an
ngspice error that followed a blank line was reported as an empty line. The pump's rest point at
ff_m40c, PDAC 0, then raised without the retry with 10 GOhm shunts, since "Transient op failed" was
not in the message. The pattern now allows spaces and tabs only.

### Whole loop: lock run stopped by the run helper's cap

`make loop-full` at the three corners at once, beside seven other simulations, stopped at every
corner after 60 minutes of wall time in the lock run, with about 50 minutes of CPU spent. The cap
was the default of the run helper (benches/spice.py), set for block decks of a few minutes. The
lock run of the whole loop now has a cap of four hours, and the runs at every corner then ended
in 63 to 69 minutes.

### DJ at mid TRIM

At mid TRIM the transistor loop settles at tt with the ring's own N3 edge about 23 ps ahead of
REFP, so DJ is 22.8 ps. The DIV path (N3 to DIV, about 22 ps in the divider swap) is slower than
the REFD path (REFP to REFD, 13.2 ps in the refpath bench, less in the core), and at
the first injection DIV - REFD exceeded the phase error by 28 ps. This is open, and either the
trim logic must take out about 23 ps of its ±30 ps range, or the REFD path must get a delay that
matches the DIV path at mid code.

### Loop model: PFD reset width short

The model PFD's reset width read 22.8 ps against the bench's 28.2 ps. The smooth positive-part
floor leaked a small set into both states every cycle, so the reset ramp never emptied. The
floor is now 1e-30, the states settle to 0 or 1 on their own, and the ramp holds until both fall.

### Loop model: g read from the first cycle after the step

The pump's charge moves from C2 to C1 through the bypass while the injection is still under way,
so the first cycle's decay ratio read 0.40 against 0.52. The model reads the decay from the second
cycle on, and from the first correction where g is above 0.8 (near dead-beat).

### Logic: GAIN measured at the preset

With the gain measured about the preset, the logic bench's sweep set g to 0.27 to 0.29 where the
lock point sat 25 to 40 mV from the preset, because K_f changes about 2:1 across the window. A
second pass at the chosen code ran off the window at the slow tuning gain. The second pass now
runs after ACQ, about the lock point, at the first pass's code with 64-cycle counts.

### Logic: Icarus gaps

Icarus 13 gave X values or a segfault when an element of an unpacked array was an automatic
task's output argument, and it has no `inside` and no unpacked array parameters. The logic reads
into a scalar and copies, uses explicit comparisons and a case function for the gain table.

### Jitter bench: operating points from forced levels

The jitter bench's .noise points failed Newton from the forced cycle levels, and at ff_m40c gmin
and source stepping failed on IREF. Every node now has a 1 TOhm shunt, the runs use `noopiter`,
and a point that fails starts again from the kick run's bias levels.

### ngspice: a device with nfin=0

A device with nfin=0 makes ngspice crash with exit code -11.

### Whole loop with the pump DAC: static offset from the pump's steering switches

With the pump DAC, the re-sized ring and bias, the copied DIV flip-flop, the sampler on the mux
output and the prescaler in the core, the whole transistor loop (loop bench, 2 ps step limit) first
locked at none of the three corners. At tt_25c (PDAC 3, g = 0.207) DIV - REFD settled towards +14.3
ps, past the lock test's 10 ps, and at ff_m40c (PDAC 0) towards +33 ps. The pump bench's single
pulses pointed at charge injection, but they were taken while the pump's matching loop still rang
after the preset, and a train of 20 equal UP and DN pulses from kit inverters left under 0.001 fC a
cycle at codes 0, 3 and 7 (a variant of the pump pulse deck, not kept). The PFD and pump deck at
lock (benches/pump_offset.sp, REF and DIV edges together through the real PFD, in a first form with
DIV at REF's duty) left -0.15 fC a cycle at PDAC 3, a 22 ps offset. In the same deck with the sizes
changed, the charge followed the steering switches' size, not the PFD's drive: 24-fin switches left
-0.164 fC with 6-fin PFD outputs, 12-fin switches -0.051 fC, and 8-fin switches -0.016 fC (+1.7 ps,
`benches/pump_offset.py tt_25c 3`). The switches are now 8 fins, with the replica's at one fin and
the calibration legs' at two. The top code loses some headroom at ss_125c (72.5 uA against 79.8 uA
at 0.325 V, 67 uA against 89 uA at 0.45 V), and the DAC's range there falls from x14.4 to x13.1.

### Whole loop: 24 REF cycles too short for g near 0.2

With the 8-fin switches and the rvt PFD devices the tt_25c loop (PDAC 3, g = 0.206 from the pump
table) settled to +0.2 ps, but the lock test failed on a cycle-to-cycle step of 1.96 ps in its 16
judged cycles. The preset left the free-running ring 16.3 ps short a REF cycle, the first cycles
after injection fell to -30 ps, and at g of about 0.2 the error was still moving by more than 1 ps
a cycle at cycle 12 of 24. The old loop's g of 0.49 had settled within 24 cycles. The run now lasts
32 REF cycles.

### PFD: the reset node leaked up at ss_125c

At ss_125c the whole loop ran VCTRL to the supply, with DIV settling 321 ps ahead of REFD. The
PFD's UP rose again about 1.5 ns after every REFD edge and stayed high until the next DIV edge.
After the reset, the precharge node of each side floats low for the rest of the input's high
half, and two off slvt PMOS (the upper precharge device and the keeper) leaked it up by 0.19 V/ns
at 125 C until the evaluate node fell. Those two devices are now rvt on both sides, and the node
stays within 2 mV of ground. The PFD bench missed this, because its DIV had REF's 50 % duty, so
both sides fired again together and the net pulse stayed zero. DIV in that bench is now a 0.5 ns
pulse as selgen gives, and the old PFD then reads a gain of 20 and no dead-zone-free sweep at
ss_125c.

### CI run of dbaaf89: the control-noise deck at ff_m40c

The first CI run of the revision (commit dbaaf89, clean clone, empty HOME) locked the whole
transistor loop at all three corners, but its ff_m40c blocks bench stopped at the control-noise
deck of the jitter bench with "Transient op failed" at the pump's preset inverter, so no ff_m40c
block figure was printed and the sign-off ended in FAIL. The deck's 1 TOhm shunts are now 10 GOhm,
which finds the operating point at ff_m40c and moves the sensed noise by under 0.1 % at tt_25c and
ss_125c (the same deck run by hand in copies of that run's folders). The blocks bench took 91
minutes at ff_m40c beside the three loop runs, against its 100-minute limit, which is now 150.

### Jitter bench: ring locked in the wrong band at ff_m40c

The CI run of 113700d gave 4.10 ps of random jitter at ff_m40c against the 4 ps row, 4.06 ps of
it through VCTRL. The jitter bench took the first band that reached 4.6875 GHz inside its three
tuning points (band 11, locked at 0.29 V with K_f = 5.3 /V), while band search, the ring bench
and the loop bench settle on the band nearest the target at the preset VCTRL (band 16, K_f 3.6 /V
at 0.33 V). VCTRL noise reaches the output through K_f, so the estimate was made at a worse point
than the IP runs at. A bench that tuned bands until the target lay between two neighbours at the
preset found band 16 (0.323 V, K_f 3.85 /V), but its node-noise run at the seventh of twelve
bias points then stopped with "Transient op failed" from both of its starting points, so the
change was taken back and the row stays open (Random jitter, attempt 1).

### Pump DAC too strong at ff_m40c

In the same run the model's bandwidth at ff_m40c was 44.6 MHz against 8 to 15. There K_f is high
in the slow bands used at N = 8, and the lowest code (6.2 µA) still gives g = 0.57 at N = 8 and
0.31 at N = 15, while tt_25c uses codes 0 to 2 and ss_125c codes 5 to 8. The DAC's ×15 span was
set from the spread measured on the first loop (5.2 to 41 µA), which missed the slow bands at ff.
The range has to move down by about six codes of 1.2.

### Flow: hold repair stopped on the kit's adder cells

Hold repair after the clock tree stopped with ODB-1200 ("InsertBufferBeforeLoads: Load pin
'_5018_/SN' is not connected") on an HAxp5 half adder. The kit's half and full adders time their
SN output from their CON output, so OpenROAD treats SN as a load on the CON net. The flow's
configuration now leaves ADDER_MAP_FILE empty, so ABC maps the adders from plain cells.

### Flow: reset bound into the CARRY domain

The first maximum-delay bound from rst_n into the prescaler's CARRY domain counted the port's
1280 ps input delay against a 1422 ps limit and showed −401.6 ps before placement. The bound is
now the input delay plus one CARRY period, since the prescaler is stopped while rst_n is low.

### Pump calibration sweep: no operating point at code 12

With the 8-fin switches the cp_gcal sweep stopped at tt_25c with "Transient op failed" at
VCTRL = 0.2 V, code 12, the first point after the jump from code 11 at 0.45 V. Stepping the code
inside and VCTRL outside moved the failure to ss_125c. The sweep keeps its order and allows 500
iterations a point instead of 50, which passes at tt_25c in about four times the run time.

### Kit buffers stall the simulator

Decks that hold the extracted kit buffers fail their operating point or stall the transient. The extracted BUFx2 and BUFx4 netlists hold two 10 uOhm
resistors each (r43 and r44 in BUFx2), and with the input low Newton needs about 18 iterations a
step, so a lone BUFx2 with its input at 0 V fails its operating point. INVx2 and BUFx24 are not
affected. Before this was found, the stall was put down to the default abstol of 1 pA against the
numerical noise on the cells' femtofarad and attofarad nodes, and each bench found its own
workaround:

- The ring tuning bench (benches/ring_tune.sp) took 90 s for 20 ps with five BUFx2_ASAP7_75t_R
  cells on the band code (time step near 0.03 ps, many rejected points). The band code, SEL, EN
  and the reference levels now reach the ring through INVx2_ASAP7_75t_R cells driven by inverted
  levels.
- The 7 ns charge pump pulse transient (benches/cp_pulse.sp) ran over 10 minutes with the time
  step stuck near 1 fs. It sets vntol = 10 uV and abstol = 100 pA, and the run takes 30 to 50 s.
- The divider and select benches (benches/div_count.sp and benches/sel_timing.sp) stalled at the
  first time steps, and the DC operating point failed, once the kit buffers drove the blocks. They
  set abstol to 0.1 nA and start the transient with `uic` from 0 V, since the first cell's dynamic
  nodes have no DC solution either. The count run also stopped with "timestep too small" at the kit
  buffer's input at ff_m40c, with a 4 ps maximum step and the ideal PULSE source driving the buffer
  directly, so its clock sources now drive the buffers through 200 Ω and the maximum step is 2 ps.
- The reference path, clock buffer and detector benches (benches/refpath_dcdl.sp,
  benches/clkbuf_drive.sp and benches/pfd_phase.sp) stopped with "Transient op failed, timestep
  too small" at tt and ff, or stalled later at the input node of a kit buffer with node voltages
  going to NaN. They set `.options abstol=1e-10 method=gear` and start with `uic`.
- In the ipd benches the operating point of any deck with more than one kit cell ended in NaN, and
  a BUFx2 on a clock line stopped the run with a time step of 7.5e-24 s a few ps after the sampler
  fired. The benches start from zero (`uic`), set `abstol=1e-9 vntol=1e-5`, drive clocks through
  two INVx2 instead of a BUFx2, and rerun once at a 1 ps step limit if a 2 ps run stalls.
- The behavioural loop deck (benches/loop.sp) took 45 ms a time step. It drives its stimuli
  through INVx2 cells only.

Raising the two resistors to 10 mOhm brings Newton back to 2 iterations a step. The kit cells that
signoff supplies cannot be edited, so the benches keep BUFx2 and BUFx4 off switching nodes instead.

### CI run of fbc5e76: a bench past its cap

The landing CI of commit fbc5e76 ended in `SIGNOFF FAIL` after 94 minutes. The part of its log
that was kept shows only rows on the open list, so the item that failed is not known. The same
rows run here from a clean clone beside other simulations ended `SIGNOFF OPEN` in 56 minutes, with
the ring bench at ff_m40c taking 34 minutes against its 40-minute cap and the loop bench 48
minutes against its 60. A bench past its cap on a busier or slower CI machine is the likely cause,
though it is not confirmed. The blocks bench now runs only the bands about the lock points and no
sweep that no row or check reads, the loop bench's paused runs keep only their saved vectors, and
the ring and loop caps are 60 and 90 minutes. The clean-clone run of bd2bc5e then took 28 minutes.

### Logic: CAL_FAIL at every N around the ff_m40c plant

The logic of 0399a9b ended in CAL_FAIL at every N around a plant built from the ff_m40c tables of
its own CI run (`benches/logic.py`, the plant of c53ef58 with the RTL of 0399a9b). At N = 8 and 9
the band search's rail rule failed it, because band 31 runs at 3.2 GHz at the preset and reaches
2.5 GHz only at 0.27 V. At N = 10 to 15 GAIN asked for a pump code below 0 (DR-23). The band search
now leaves a rail band's reach to the acquisition timeout, and GAIN clamps the code to 0 to 15 and
sets STATUS bit 4.

### Logic: DJ after trim on one side

Around the same plant, with the decision noise off, the logic of 0399a9b gave a mean DJ of
−1.22 ps over a 25-point sweep of the path offset, with 24 points below zero and the worst at
3.40 ps, because both searches rounded towards an early edge (DR-26). SDLY now ends one code past
its last kept code and TRIM on its last early code. The same sweep gives a mean of 0.12 ps, a worst
of 1.10 ps, 9 points below zero and 16 above (c53ef58).

### Logic: gain after a band step

In the between-bands case the stepped band locks at 0.224 V, where K_f is 1.6 times its value at
the preset. A gain pass at the preset gave g = 0.306, and the pass after ACQ of 0399a9b gave
0.305. A pass that straddled the lock point dropped its lower count out of the window, since one
calibration step is 0.11 V at that plant's K_f of 0.5 /V, and gave 0.439. After a band step the
logic now counts at the lock point and one step towards the middle of the window, for half the
usual swing, and reaches g = 0.257.

### Logic: cold start near the limit with the gain pass after ACQ

Around the tt_25c plant of the 0399a9b tables the logic of 0399a9b took 882 to 910 REF cycles
(2.91 µs at N = 15), because the pump's reset code 6 lies far from the code 1 that tt_25c needs and
the refine ran after ACQ on 64-cycle counts. The refine now runs before ACQ on 32-cycle counts, with
8 SDLY decisions a step and a lock count of 16. The worst cold start over N = 8 to 15 and the three
plants is 694 REF cycles (2.22 µs).

### Logic: CAL_FAIL with the pump in hold during TRIM

With the measured hold drift in the plant (VCTRL falls 0.22, 0.18 and 0.34 mV a REF cycle at the
tt, slow and fast plants), the logic of 6d77a4c, which held the pump while each TRIM step took its
decisions, ended in CAL_FAIL at N = 15 around all three plants (logic bench of 4cc5e34 run on the
RTL of 6d77a4c, 130 failed checks), as DR-49 predicted. TRIM now decides with the pump running on
every cycle.

### Logic: TRIM biased by a running pump under SKIP

With the pump running and SKIP held high, the loop re-centres on each pair of skipped and injected
edges, so a skipped edge shows about two thirds of the trial's offset, and the split that TRIM
finds moves by half the mux's FB-to-REF mismatch. Around a copy of the plant with a mismatch of 7
to 11 ps (the blocks bench of the current design reads 6.5 ps at N = 15 and 10.9 ps at N = 8 at
tt_25c), the noise-free DJ sweep gave a mean of −4.26 ps and a worst of 6.10 ps. Each decision now
comes from one skipped edge in a frame of 6 REF cycles. A one-cycle SKIP pulse gives exactly one
skipped edge, since selgen holds its skip phase in reset while SKIP is low, and the five injected
cycles let the loop recover from the kick of the edge after the skip. With frames of 4 cycles the
same copy still gave a mean of −1.67 ps. With frames of 6 and a fixed mismatch of 6.5 or 10.9 ps,
the sweep gives a mean of 0.02 or 0.24 ps and a worst of 0.80 or 0.70 ps (RTL of f005274).

Decision noise spreads the trimmed DJ more than it did with the held pump: over 200 seeded points
of the noisy sweep the spread is about 0.95 ps rms and 9 points lie beyond 2.0 ps, against
0.74 ps and 1 point with the held pump and 24 decisions a halving step. More decisions a step
(up to 8, 16 and 32 on the three halving steps) did not bring it below 0.85 ps and cost up to 190
cycles, so every step takes 8 decisions and the last step 16, and a step ends as soon as its
majority is settled.

### Logic: band step past the cold-start limit

After the ACQ timeout of 256 cycles and a 64-cycle count, the band step put the between-bands case
at 1,069 REF cycles against the 937 of the limit (DR-51). A pinned V_c is now found from two
32-cycle counts in ACQ, three or more off target on the same side and within two of each other,
and the case takes 914 cycles.

### Noise budget at the calibrated point: the edge deck's noise runs

The new deck that holds the reference path and the mux at bias points of the injected edge
(benches/noise_edge_nodes.sp) first stopped every noise run with "ac input not found", because the
source named as the noise input had no AC value. The source holding VBP now carries `ac 1`.

All 105 bias points of that deck were then run in one ngspice call, and ngspice grew towards its
20 GB data limit and stopped after 117 of the 138 noise runs, because it kept every run's plots
(about 4,000 device vectors each). Each noise run's plots are now destroyed once written, so every
run writes noise1, and a run that fails its operating point is retried one bias point at a time.

At ff_m40c the calibrated points (band 16 at N = 15, band 31 at N = 8) left the ring deck's
CLKOUT bias point 5 without an operating point from each of its three starts (the kick run's
levels, gmin stepping, the bias nets' mean levels), and the edge deck's first bias point at N = 8
ran on in source stepping and a transient operating point for 14 minutes. Both decks found every
point once the shunt on each node went from 1 TOhm to 100 GOhm, which adds 1.6e-31 A^2/Hz a node
against device densities near 1e-23 A^2/Hz.

### Loop bench: the model's first correction short at ss_125c

In the loop bench of 080f924, the model's agreement at ss_125c read 23.7 %
against 20 % (4.5 % at tt_25c). The transistor loop's first correction after the 20 ps REF step was
4.41 ps and the model's 3.36 ps, while VCTRL's deviation agreed within 5 % (−1.115 against
−1.08 mV) and every later cycle followed the model within 0.3 ps. In the transistor run DIV − REFD
moves 3.96 ps a mV of VCTRL in the first cycle after the step and 3.23 ps in each later one, so
about 0.8 ps of the first correction comes from a path that the model does not carry. A kick of
the pump's long DN pulse (53 ps against 34 ps) into the ring or its bias is the first place to
look. The CI run of 0399a9b had the same transistor response (4.46 ps) and read 15.2 %. Since then
the detector's stage-0 inputs grew to 8 fins, the ring slowed by 2 %, and the ss_125c lock point
moved from 0.324 to 0.342 V, where band 00101's K_f is 0.90 instead of 1.11 /V, so the model's
first correction fell from 3.78 to 3.36 ps. This is open.

### Transistor run: started below the core's own lock point

In the loop bench of the CI run of ee7772a, the first injection of every transistor run met the
settled error, but the next cycle's DIV − REFD came about 8 ps later (tt_25c −0.69 to 7.22 ps,
ss_125c −2.50 to 4.96 ps, ff_m40c 2.88 to 11.72 ps), and the unstepped twin then drifted back. At
ff_m40c the drift of about −1 ps a cycle hid the first correction after the step, and the sign test
read 0. The core locks at a higher VCTRL than the settling run for three reasons, which the same
run's waveforms show at ff_m40c:

- The settling run's REFP drives only the model oscillator's input, while the core's REFP also
  drives the mux's REF inputs and the detector's sampler clock. REFP comes 140.7 ps after the REF
  source in the core against 135.8 ps in the settling run, and REFD 165.4 against 165.0 ps, so the
  core's injected edge lands 4.5 ps later against REFD than the model's (0.30 ps a ring period).
- The pump's start moves VCTRL by −0.26 mV from the preset before the first injection, about 3 ps
  of DIV − REFD at ff_m40c.
- The fitting pass times the ring 1.0 to 2.0 ns after power-up, when the bias is still settling.
  At a fixed VCTRL the core's ring ran 213.8 ps there and 213.95 to 214.0 ps from 2 to 5 ns, so the
  fitted oscillator is about 0.15 ps a period fast.

The transistor run now finds the core's own lock point. Beside the settling run, two short runs
of the whole core start from the settling run's preset and from a VCTRL 10 ps of DIV − REFD higher
at the fitted K_f, and stop after the cycle that follows the first injection. The mux replaces
the ring's edge with REF, so that cycle's DIV − REFD depends on the VCTRL it ran at and on the
pump's correction of the first cycle (g times its error), not on where the injection landed. The
line through the two runs gives the VCTRL before the first injection that meets the settling run's
error, and the pump's start step seen in both is taken off it for the preset. The settling run's
REFP load and the fitting window are left as they are, and the probes cover both.

The first version took the start step only up to the first REFD and left out the first cycle's
correction, so the ff_m40c twin started 1.4 ps off (0.25 ps against 1.60 ps) and drifted back by
1.39 ps (64d0e4a). With the correction (5cb61df, `benches/run.py loop CORNER`, schematic) the
twins start and stay as below, and every corner locks with the right sign.

| corner | core's lock above the settling run (mV) | twin, cycles 1 to 9 (ps) | twin drift (ps) | first correction (ps) | DJ (ps) |
|---|---|---|---|---|---|
| tt_25c | 1.36 | −3.21 to −2.77 | 0.34 | +3.85 | 0.70 |
| ss_125c | 3.14 | −5.56 to −5.46 | 0.04 | +4.12 | 0.30 |
| ff_m40c | 0.63 | not printed (the stepped run reads 2.37, 1.41, 1.06 before the step) | 1.33 | +3.90 | 2.27 |

### Loop bench: the transistor loop's g against the model's at ss_125c and ff_m40c

With the stricter lock test of e161856 (`signoff sim signoff/mdll.toml loop`, schematic), every
corner reads `locked = 1`, but the transistor loop's g against the model's is 0.184 against 0.188
at tt_25c, 0.254 against 0.183 at ss_125c and 0.180 against 0.215 at ff_m40c, where
model_agreement reads 20.9 % against 20 %. The stepped run and its twin were split edge by edge
from their saved waveforms (P0, REFP, REFD, DIV and VCTRL). Each cycle's DIV − REFD against the
twin is the shift of the injected P0 edge, less the shift of REFD, plus the ring's own drift over
the cycle. The drift follows K_f times the integral of VCTRL's deviation over the cycle in every
cycle, the first one included.

| figure (against the twin) | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|
| injected P0 edge in the step cycle, for a 20 ps REF step (ps) | not split | 20.31 | 19.70 |
| REFP edge in the step cycle (ps) | not split | 20.74 | 20.17 |
| VCTRL a ps of the step cycle's error, transistors / model (uV) | 24.4 / 25.5 | 52.6 / 54.0 | 16.6 / 17 |
| core's K_f from the drift / the probes' slope / the model's band (/V) | 2.24 / 2.21 / 2.11 | 0.99 to 1.01 / 1.06 / 0.90 | 3.59 to 3.78 / 3.73 / 3.76 |
| first correction, transistors / model (ps) | 3.60 / 3.60 | 4.08 / 3.36 | 3.50 / 4.23 |

The pump and filter are not the cause, because VCTRL moves within 3 % of the model's step at
every corner, so I_cp at the lock point's VCTRL is right. Two paths move the transistor loop's
first correction:

- The mux does not replace the ring's edge exactly. When the ring's own edge comes 20 ps ahead of
  REF, the injected edge moves 0.31 ps more than the step at ss_125c and 0.31 ps less at ff_m40c.
  The model's oscillator takes the REF edge exactly, so it lacks this path. The REFP edge itself
  moves 0.74 and 0.17 ps more than the step, so the mux's state loads REFP back as well.
- At ss_125c the core's K_f at its lock point is 1.0 to 1.06 /V. The model takes 0.90 /V from the
  ring bench's band parabola over 0.300 to 0.350 V at its own lock point (0.342 V), while the core
  locks at 0.340 V. This scales every correction by about 1.11 and accounts for the later cycles'
  decay (0.826 a cycle against the model's 0.846).

g_loop is a least-squares ratio in which the first two corrections weigh most, so the 0.31 ps of
the injected edge and the 11 % of K_f together give 0.254 at ss_125c. At ff_m40c K_f agrees, and
the 0.31 ps that the injected edge loses, with 10 % less drift in the first cycle than the model,
accounts for 0.180 against 0.215. The model needs the mux's delay against the ring edge's lead
over REF and the core's K_f at its lock point. The model's files are not changed here, and the
failure is open.

### Cold-start model: outputs above bit 31 of the wrapper

The first co-simulation wrapper gave mdll_ctrl one 44-bit output vector. Every run sat in FAIL
with CAL_FAIL low and BIAS_EN, FORCE and PRESET never set, while the state bits read back
correctly. The shim that `ngspice vlnggen` builds tests an output bit as `1 << i` in a 32-bit
int, so bits 32 to 43 read bits 0 to 11 again. The wrapper now has two output ports of 30 and 14
bits, and the bench takes their order from the `outputs.h` that vlnggen writes into the run
folder, refusing any port wider than 32 bits.

### Cold-start model: ACQ settled 21 ps off at tt_25c

The first co-simulated run at N = 8 (tt_25c) timed out in ACQ and set CAL_FAIL: the PLL settled
with DIV 21 ps before REFD, beyond the 19 ps SLIP window. The pump bench's net charge a REF cycle
at lock, measured at I_cp, was carried at full size in ACQ, where the pump runs at I_acq (a tenth
of I_cp), so the static offset grew tenfold. The switches scale with I_acq, so the model now scales
the net charge with the current in use. Its pump also lacked headroom: a ring that band search
could not bring to the target drove VCTRL to 4 V and locked there. The pump's current now fades
50 mV from either rail.

### Cold-start model: logic outputs 1 ns after the clock

The cold-start deck first left the d_cosim instance at its default delay of 1 ns, so every code
and mode from mdll_ctrl changed 1 ns after its REFD edge, past the pump window that opens 100 ps
after REF. The model card now gives `delay=1p`.

### Cold-start model: TRIM walks past EARLY's flip at N = 15 with the own edge 20 ps late

With the mux's FB path set 19.2 ps behind its REF path (`benches/coldstart.py --mux-skew=19.2` on
the model bench figures of da95cce at tt_25c, model), which puts the ring's own edge about 20 ps
late at mid TRIM, the cold start at N = 15 ends in CAL_FAIL. The walk steps from TRIM 16 to 8,
although DIV − REFD on the skipped cycle already reads +2.5 ps at TRIM 16 against −11 ps at
TRIM 24. At TRIM 8 the skipped cycle reads −32 ps and the next three −56 to −68 ps, so SLIP trips,
and the retry repeats the step. A lag of 17 ps locks at TRIM 16, and N = 8 locks at TRIM 14 with
the same 19.2 ps. The cause is not yet known. With the pump running, the split that TRIM finds
moves with the mux's FB-to-REF mismatch (Logic: TRIM biased by a running pump under SKIP), and
here that mismatch is the whole offset, so that is the first place to look. No fix is made yet.

### Fitting pass: the N = 8 ring reported dead at ff_m40c

In the CI run of 39c5e32 the fitting pass reported that the core did not start at N = 8 in band
11111 at 0.200 V at ff_m40c (`fit_n8_ring_runs` = 0). The ring did run. The same start timed over
6 ns ran at 1.18 GHz, with N3 rising at 2.66 and 3.51 ns, so the 2.0 to 3.5 ns window held one
rising edge, and the timing asks for two of each. The start-up bench's power-up and latched runs
in band 11111 at 0.20 V also run at every corner (1.22 GHz at ff_m40c).

The N = 8 points now start as the sequencer starts the core: REF runs, FORCE rises 2 ns after
power-up and is held for N + 2 REF cycles, and the ring is timed for 2.5 ns from SEL's close.
SEL closes up to a REF period after FORCE falls, because the ring retimes the release and only
moves on REF edges while FORCE is high (36.07 ns against a release at 34.0 ns at ff_m40c, 0.200 V).
A window fixed to the release would take in the held ring.

### Fitting pass: the time step collapses during FORCE

With REF running through the N + 2 cycles of FORCE, the N = 8 runs at a 2 ps step limit stopped
on "Timestep too small" at every point at tt_25c and at one of three at ss_125c. At tt_25c, band
11111 and 0.200 V, the run stopped at 19.70 ns, on a REF source edge, with the trouble on the
branch of the stimulus supply. The run is repeated once at the 0.7 ps limit, as the loop bench
repeats its own runs, and the log says so. Each repeated point costs about 900 to 1,000 CPU
seconds against about 300 for one that runs through, so the N = 8 fit took 2,870 CPU seconds
(48 minutes) at tt_25c, 1,548 (26 minutes) at ss_125c and 939 (16 minutes) at ff_m40c, one run at a
time. That is longer than the settling and transistor runs beside it, so the loop bench now ends
later, by up to about 40 minutes at tt_25c where the bench took 8 to 13 minutes in all. The three 3.5 ns runs from power-up without FORCE would take about
100 CPU seconds at ff_m40c, where the core ran at about 9 CPU seconds a nanosecond.

### Model: the injected edge's lead term grew with time

The first version of the model's lead-dependent mux took the ring's own phase error at the REFP
edge without wrapping it. The phase error counts whole cycles since the start, so the term grew
with time and the model's DIV − REFD moved by 45 to 86 ps a cycle before the step (the model
step tests at tt_25c with a slope of ±0.02). The lead is now wrapped into half a cycle either
side, which jumps only while REFP is flat and the pull is off. The same tests then read a first
correction 0.40 ps later and 0.39 ps earlier than with the slope at 0, as 20 ps of lead gives.

### Loop bench: model_agreement at ff_m40c

model_agreement read 20.9 % at ff_m40c on e161856 because the model's mux took the REF edge
exactly, while the core's injected edge moves less than REF when the ring's own edge leads it.
The loop bench now times the injected edge's slope and K_f on the core at its lock point with the
pump off, and the model uses both (104b805, `signoff sim signoff/mdll.toml loop --corner ff_m40c`,
schematic). It reads 14.9 % there (VCTRL 8.0 %, DIV − REFD 14.9 %), with g_loop 0.186 beside the
model's 0.197. At ss_125c the same commit reads 4.3 %, with g_loop 0.254 beside the model's
0.264 (DR-66). The attempt record for model_agreement has the figures of each corner.

## CI: model_agreement taken off the open list before the merged circuits were run at ff_m40c

model_agreement came under 20 % at every corner once the model took the injected edge's slope and
the core's K_f (14.9 % at ff_m40c on 104b805), and the row left the open list after a tt_25c run
of the merged tree. The clean-clone run of cfff102, which also carries the retimed detector and
select generator, read 20.1 % at ff_m40c, so the sign-off failed on an unlisted row. The row is
listed again with that figure. A row leaves the open list only after a run of the merged tree at
every corner.

## CI: model_agreement at ff_m40c moves with the machine

The clean-clone run of 440f029 read model_agreement 19.45 % at ff_m40c, and two `signoff sim` runs
of the loop bench at ff_m40c on fc50b1b read exactly the same. The circuits, benches, model and
pinned packages are those of cfff102, whose clean-clone run on another machine read 20.1 %. The
sign-off failed, because the open row for model_agreement had nothing under it to fail. From the
cfff102 run to the 440f029 run DJ at ff_m40c also moved from 2.75 to 2.63 ps and the model bench's
bandwidth at ss_125c from 10.25 to 10.21 MHz, while the ring, blocks and checks figures agree to
every printed digit. The long transients of the loop and model benches therefore differ by a few
tenths of a percent from machine to machine, and model_agreement at ff_m40c lies within that
spread of its limit. The row left the open list, and its missing margin was listed as a project
row.

The next clean-clone run, of 0002a8c on an AMD EPYC machine, read 20.1133 % at ff_m40c, with DJ
2.75 ps there and 10.25 MHz at ss_125c, the figures of cfff102's run, and the sign-off failed on
the unlisted row. The row is open again. Listing it cannot hold CI on both machines, because a
machine that reads below 20 % fails the open row instead. The fix is a model that follows the
transistors' first correction after the step (3.40 ps against the model's 4.09 ps at ff_m40c),
which is not made yet.
