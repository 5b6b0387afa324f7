# moth-inject datasheet

moth-inject multiplies a 312.5 MHz reference by N = 8 to 15 in a four-stage ring oscillator.
Once every reference cycle a multiplexer inside the ring passes the reference edge in place of
the ring's own edge, so the ring's phase error is reset every N cycles. A frequency-tracking loop
(PFD, charge pump and a passive filter) holds the ring at N times the reference, so the edge that
is replaced and the reference edge coincide. What is left between them after trim is the
deterministic jitter (DJ) of the injected cycle. The control logic mdll_ctrl starts the ring,
finds the band, sets the pump gain, trims the injection timing and watches the lock.

This is a pre-layout design on the ASAP7 predictive kit. Every figure below comes from a
schematic simulation in ngspice (BSIM-CMG, wire loads of 0.15 fF on every local net, kit cells
with their extracted parasitics as stimuli and loads) unless it says model. No figure comes from
an extracted layout, because no block is drawn yet. Random jitter and phase noise are estimates
from the ring's simulated impulse sensitivity and .noise device densities, because ngspice has
no periodic noise analysis and its devices are silent in a transient.

## Operation

The ring has four pseudo-differential current-starved stages closed with a crossover. Stage 0 is
the injection multiplexer. Each stage carries five switched-capacitor bits on both outputs, each
bit a count of identical units with its own switch and wire, which gives 32 bands in monotonic
order (code 00000 is the fastest). Within a band, VCTRL sets the ring's current through the bias
block, whose V-to-I is a resistor (R_G = 5 kΩ) under a source follower. The same bias mirrors its
summed current into the pump's unit devices, so the pump current follows the ring current.

The divider is a chain of three 2/3 cells clocked by the ring pair P2/N2. The first cell uses an
improved TSPC flip-flop (pseudo-NMOS first stage, N-precharged middle stage, a parallel device
against charge sharing). selgen retimes the divider's output with the ring phases and opens SEL
for half a ring period, centred on the replaced FB edge (N3 rising). DIV is a flip-flop clocked
by that FB edge. REFD passes a copy of that flip-flop, then a 6-bit delay line (TRIM), so the two
paths into the PFD match at mid TRIM.

In tracking mode R1 is shorted and the loop is sampled and of first order. Each REF cycle removes
the fraction g = K_f·I_cp·T_ref/C_t of the frequency error, with K_f = (1/f)·df/dVCTRL and
C_t = C1 + C2 = 275 fF. PDAC[3:0] sets I_cp in ×1.2 steps over ×14 to ×15 (2.79 to 41.2 µA at
VCTRL = 0.325 V at tt_25c, pump bench in the clean-clone CI run of ee7772a), and
the calibration keeps the code nearest g = 0.20, an 11.1 MHz closed-loop bandwidth. In
acquisition mode (ACQ = 1) R1 is in and the pump runs at I_acq = 0.10·I_cp.

A prescaler counts a ring phase (P2) while CNT_EN is high, started and stopped on ring edges, so
the logic can count ring cycles against REF cycles. EARLY samples the mux's output (P0/N0) at
REFP delayed by SDLY, and SLIP flags DIV and REFD more than a window W apart.

## Ports of mdll_core

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 0.7 V ±5 % |
| REFIN | in | 312.5 MHz reference |
| IREF | in | 10 µA bias current into the pin |
| VPRE | in | preset level for VCTRL (0.325 V) |
| T5..T0 | in | TRIM code of the REFD delay line (100000 is mid code) |
| B4..B0 | in | band code (00000 fastest) |
| NSEL2..NSEL0 | in | N = 8 + 4·NSEL2 + 2·NSEL1 + NSEL0 |
| PDAC3..PDAC0 | in | pump code, I_cp × 1.2 a step |
| SDLY4..SDLY0 | in | sampler delay code of EARLY |
| INJ_EN | in | injection on; SEL stays low while it is 0 |
| SKIP | in | drops every other injection, retimed like INJ_EN |
| FORCE | in | opens SEL at once, with no ring edge needed; its release is retimed by the ring |
| GCALUP, GCALDN | in | steer 0.275·I_cp onto VCTRL while the pump's loop path is off (CP_EN = 0) |
| CNT_EN | in | counts ring cycles in the prescaler |
| ACQ | in | acquisition mode: R1 in the filter, I_acq in the pump |
| PRESET | in | holds VCTRL at VPRE, pump off |
| CP_EN | in | pump's loop path on |
| BIAS_EN | in | bias on; at 0 the ring and pump stop |
| CLKOUT | out | clock to the clock-tree root (kit BUFx24) |
| EARLY | out | 1 when REFP delayed by SDLY reaches the sampler before the stage-0 edge; retimed on REFD's falling edge (valid 37 to 71 ps after it), so the logic reads it one REF edge late |
| SLIP | out | 1 when DIV and REFD are more than W apart; retimed with EARLY |
| Q3..Q0, CARRY | out | prescaler count; CARRY rises once every 16 counts |

The control window of VCTRL is 0.20 to 0.45 V at every corner. The prescaler's clear input is
tied off in the core, because the logic takes each count as the difference of two readings.

## Control logic

mdll_ctrl (rtl/mdll_ctrl.sv) is synthesisable SystemVerilog in the REF domain. It drives the
band, trim, sampler delay and pump codes, N, and the mode lines INJ_EN, SKIP, FORCE, GCALUP,
GCALDN, CNT_EN, ACQ, PRESET, CP_EN and BIAS_EN, and reads EARLY, SLIP and the prescaler (CARRY
and Q[3:0]). Each of these lines has its port on mdll_core. The logic has a DIV input too, but
it does not sample it, because every count comes from the prescaler and selgen retimes every
handover to its SEL boundary. The logic is verified around a REF-cycle plant in its own bench
(`make logic`), and it is co-simulated through Verilator with a REF-cycle model of the ring and
pump in the model bench for the cold start (see Cold start). The loop bench still runs the
transistor loop from tied-off TRIM and SDLY codes (see The transistor loop and its CPU cost).

### Calibration and lock

After reset mdll_ctrl steps through these states. Cycle counts are from the co-simulated cold
start of the model bench at N = 15, tt_25c (`signoff sim` of the model bench on da95cce, model).
The logic has not changed since c12360d, whose run gave the same totals at both N.

| state | what happens | REF cycles |
|---|---|---|
| RESET | reset released half a REF cycle before the logic's first clock | 0.5 |
| BIAS | bias on, VCTRL preset | 32 |
| FORCE | SEL held open for N + 2 cycles, which starts a latched ring (a write to NDIV starts the count again) | 17 |
| BAND | successive approximation on 8-cycle counts, then the band found and its neighbours counted over 16 cycles, the nearest kept | 114 |
| GAIN | one REF period of GCALDN, then two of GCALUP, counted over 32 cycles each; PDAC nearest g = 0.20, clamped to 0 to 15 and flagged in STATUS; a second pass at the new code where the first was more than one step off (one pass here) | 75 |
| ACQ | type-II PLL (R1 in, I_acq) until SLIP stays clear for 16 cycles; back-to-back 32-cycle counts find a V_c pinned at a window end; times out after 256 | 48 |
| INJECT | injection on and R1 shorted at a SEL boundary | 2 |
| SDLY | SDLY searched with injection every cycle, 8 decisions a step; it ends one code past the last code kept | 45 |
| TRIM | from mid TRIM in 8-LSB steps until EARLY flips, then steps of 4, 2 and 1; each decision is taken on one skipped edge in a frame of 6 REF cycles with the pump running; 8 decisions a step and 16 on the last, a step ending once its majority is settled | 231 |
| LOCK | SLIP clear for the lock count | 16 |
| total | | 580.5 (1.86 µs) |

In the logic bench (`benches/logic.py` on 8b02a6d, plant model) every path without a fallback
is held to 937 REF cycles and printed beside that limit. The worst is 914 cycles (2.92 µs, a
target between two bands' reach with a band step on a pinned V_c), and the plain cold starts
take 601 to 722. SDLY rounds towards a late sampler and TRIM towards an early edge, so the two
roundings cancel. Over a path offset swept by ±18 ps the plant's DJ is 0.02 ps on average and at
most 1.10 ps without decision noise, and −0.31 ps and 1.80 ps with it.

SLIP is watched in SDLY and TRIM on every cycle but the one after a skip, which shows the trial's
whole error by design. After a trip the search resumes from the last settled codes (TRIM walks
again from the code before the trial that slipped, and SDLY decides its present bit again), and a
second trip sets CAL_FAIL. Unused state codes (14 and 15) go to FAIL. SLIP in 4 of 16 cycles while locked sets LOL (sticky), and CTRL.relock
starts again from BAND. After an acquisition timeout with VCTRL at a window end, the logic steps
one band, runs ACQ, and measures g again at the lock point. CAL_FAIL is also set by a second
timeout, a GAIN count change of zero or of the wrong sign, an SDLY search at its top code, and a
TRIM walk that reaches a rail. A GAIN reading that asks for a code outside 0 to 15 is clamped
and flagged, and the loop still locks with its bandwidth off the window. Every path that turns
injection off sets ACQ on the same REF edge, so the loop never runs as a second-order loop with
R1 shorted. In manual mode the written codes stand, with no band step and no GAIN pass. With
inj_force_off set, ACQ hands over to PLL mode and injection never starts.

The logic bench lints the logic with Verilator, synthesises it with Yosys (no latch), runs the
Icarus reset test (no unknown output after reset) and 47 self-checking cases around the plant:
cold starts at N = 8 to 15 on the tt_25c, ss_125c and ff_m40c plants, the ff_m40c pump table of
0399a9b (locks at code 0 with the clamp flagged), path offsets of ±21 ps at N = 15 and the TRIM
range ends at N = 8, DJ over a swept path offset, a target between two bands' reach, two targets
out of range, SLIP forced through TRIM (CAL_FAIL), a reference phase jump (LOL, then a relock),
inj_force_off before and after lock, writes to NDIV during FORCE and while locked, manual codes
kept, and register writes. Two cases are listed misses: a path offset of +33 or −36 ps at mid
TRIM at N = 15 ends in CAL_FAIL, because the edge after the first skip lands twice the offset
away, past SEL's T/4 of 53 ps (the same offsets lock at N = 8). Every other case passes
(`logic` bench on f5459b5, `failures = 0`, `unknown_outputs = 0`, `listed_misses = 2`).

### Registers

| addr | register | fields |
|---|---|---|
| 0 | CTRL | bit 0 start (resets to 1, so a cold start begins by itself), bit 1 manual, bit 2 relock, bit 3 inj_force_off |
| 1 | NDIV | NSEL[2:0], N = 8 + NSEL (resets to 7, N = 15) |
| 2 | BAND | band in use (read), override (write, used in manual mode) |
| 3 | TRIM | trim code in use (read), override (write, used in manual mode) |
| 4 | STATUS | bit 0 locked, bit 1 lol (write 1 to clear), bit 2 cal_fail, bit 3 cal_done, bit 4 pdac_clamp |
| 5 | LOCKCFG | bits 7:4 lock count, 4·(field + 1) REF cycles (resets to 3, 16 cycles); bits 3:0 slip limit in 16 cycles (resets to 4) |
| 6 | PDAC | pump code in use (read), override (write, used in manual mode; resets to 6) |
| 7 | SDLY | sampler delay code in use (read only) |
| 8 | STATE | bits 3:0 sequencer state (read only) |

Unmapped addresses (9 to 15) read 0 and ignore writes, and read-only fields ignore writes. A write to
NDIV, a change of CTRL.manual, or a write to BAND, TRIM or PDAC in manual mode restarts the
sequence from BAND. Manual mode skips band search, GAIN, SDLY and TRIM.

## Blocks

| block | transistors | what it is |
|---|---|---|
| band_unit | 1 | one band capacitor unit: switch, 0.2 fF and its own wire |
| ring_stage | 16 + 10 units | starved lvt inverter pair with slvt heads and tails, cross-coupled pair, 5-bit band |
| inj_mux | 28 + 10 units | the same stage with a clocked-inverter 2:1 input |
| bias | 28 | IREF share plus V-to-I (R_G = 5 kΩ), mirrors to VBN, VBP and the pump units |
| cp | 158 | current-steering pump with a 4-bit ×1.2 DAC, replica amplifier, I_acq, GCAL legs, PRESET switch |
| lpf | 4 | C2 = 25 fF parallel with R1 = 150 kΩ and C1 = 250 fF, R1 bypass switch |
| pfd | 32 | two dynamic resettable flip-flops, reset through five gate delays |
| tspc23 | 41 | first 2/3 cell, improved TSPC flip-flops |
| div23 | 52 | 2/3 cells two and three, static flip-flops |
| prescale | 145 | EN retimed on ring edges, four static toggle flip-flops, CARRY |
| selgen | 179 | ARM, SKIP, held-force, armed and DIV flip-flops, SKIP retimed on ARM with the skip phase held while it is low, idle clear, switched SEL/SELB rails, phase-load balance |
| refpath | 116 | input buffer, REFP/REFN, copy of the DIV flip-flop, 6-bit varactor delay line |
| ipd | 131 + 18 cells | ring-stage input copies, 5-bit sampler delay after a fixed clock delay, StrongARM (EARLY), two-sided window (SLIP), EARLY and SLIP flip-flops on REFD's falling edge |
| clkbuf | 4 | two inverters into the kit BUFx24 |

## Results

The README's results table gives the rows at each corner from the clean-clone CI run of commit
0002a8c. The tables of this section come from the earlier runs that they name (113700d,
ea77d58) and have not been redrawn since. The bandwidth, supply and random-jitter figures there
describe the circuits before the pump's repair.

The rows of the specification at each corner, from the CI sign-off run of commit 113700d. Ring,
model and jitter figures are from its `blocks` bench, and lock, DJ and power from its `loop`
bench, the whole transistor loop at a 2 ps step limit. The model takes its parameters from the
block benches of the same run at the same corner. That run ended in SIGNOFF FAIL on random
jitter at ff_m40c, which was not on the open list.

| row | limit | tt_25c | ss_125c | ff_m40c | run |
|---|---|---|---|---|---|
| lowest frequency, slowest band (GHz) | ≤ 2.5 | 1.40 | 1.43 | 1.21 | `blocks`, ring bench |
| highest frequency, fastest band (GHz) | ≥ 4.6875 | 8.37 | 6.53 | 10.20 | `blocks`, ring bench |
| least band overlap (%) | ≥ 8 | 93.8 | 32.1 | 206.6 | `blocks`, ring bench |
| lock at N = 15 | 1 | 1 | 1 | 1 | `loop`, whole transistor loop |
| largest \|DIV − REFD\| over the judged cycles (ps), lock test ≤ 10 | | 0.50 | 5.02 | 5.01 | `loop`, whole transistor loop |
| largest cycle-to-cycle change of DIV − REFD (ps), lock test ≤ 1 | | 0.21 | 0.19 | 0.002 | `loop`, whole transistor loop |
| DJ of the injected cycle, mid TRIM (ps) | ≤ 5 | 3.32 | 1.18 | 5.59 | `loop`, whole transistor loop |
| power at 4.6875 GHz (mW) | ≤ 8 | 0.61 | | | `loop`, whole transistor loop |
| tracking bandwidth, worst case (MHz) | 8 to 15 | 10.05 | 10.07 | 44.6 | `blocks`, model |
| supply jitter, 5 mV at 20 MHz, N = 15 (ps pk-pk) | ≤ 50 | 7.3 | 24.6 | 10.2 | `blocks`, model |
| random jitter, 10 kHz to 156 MHz (ps rms, estimate) | ≤ 4 (stretch 3) | 1.80 | 1.14 | 4.10 | `blocks`, jitter bench |
| logic bench failures | 0 | 0 | | | `logic`, REF-cycle plant |
| unknown outputs after reset | 0 | 0 | | | `logic`, Icarus reset test |
| mdll_ctrl routing violations | 0 | 0 | | | `flow`, routed layout |
| mdll_ctrl setup slack, slow / fast library, 5 % derate (ns) | ≥ 0 | 0.060 / 0.365 | | | `flow`, extracted layout |
| mdll_ctrl hold slack, slow / fast library, 5 % derate (ns) | ≥ 0 | 0.064 / 0.019 | | | `flow`, extracted layout |

The three flow rows come from the CI run of ea77d58 (see the logic layout flow), which printed the
other rows of the table unchanged. The routed netlist passes the reset test and the
twelve cases of the self-checking bench in that run, as the RTL does.

The loop bench picks the pump code nearest g = 0.20 from the core's K_f and the pump bench's
table (PDAC 3 at tt_25c, 7 at ss_125c, 0 at ff_m40c). DIV − REFD settles to +0.2, −4.2 and
+5.0 ps, the static offsets of the pump and detector at those codes, and the ff_m40c offset at
PDAC 0 leaves 5.59 ps of DJ at mid TRIM. The model judges the bandwidth at N = 8 and 15 in the
band that the band search keeps and in its neighbours, after the same choice of pump code. At
ff_m40c the lowest code still gives g = 0.57 at N = 8 (bands 30 and 31) and 0.31 at N = 15, so
the bandwidth reaches 44.6 MHz there, while tt_25c uses codes 0 to 2 and ss_125c codes 5 to 8.
The jitter bench of that run locked its ring at ff_m40c in band 11, the first band that reaches
4.6875 GHz, at 0.29 V where K_f is 5.3 /V. Band search settles on band 16 there (K_f 3.6 /V at
0.33 V), see Known limits. Cold start,
spur, DJ over mismatch seeds and the model's agreement with the transistors are not measured yet.

Block figures, from each block's bench in the same run (schematic, wire loads ×1):

| figure | tt_25c | ss_125c | ff_m40c | bench |
|---|---|---|---|---|
| lock band at 4.6875 GHz | 10 | 5 | 16 | ring |
| VCTRL at the lock point (V) | 0.321 | 0.325 | 0.329 | ring |
| K_f at the lock point (1/V) | 2.28 | 1.11 | 3.56 | ring |
| K_s at the lock point (1/V), budget 0.6 | 0.25 | 0.83 | −0.38 | ring |
| ring power (mW) | 0.150 | 0.106 | 0.216 | ring |
| prescaler count error, worst (counts) | 1 | 0 | 1 | prescale |
| pump up/down mismatch over the window (%) | 1.18 | 2.97 | 0.41 | cp |
| I_cp up at 0.325 V, PDAC 8 (µA) | 23.4 | 23.3 | 26.2 | cp |
| I_cp at PDAC 0 and 15 (µA) | 5.49, 80.4 | 5.50, 72.2 | 6.16, 91.1 | cp |
| I_acq / I_cp | 0.100 | 0.101 | 0.100 | cp |
| SEL clearance at N = 15 (ps), target T/4 − 10 ps = 43.3 | 48.4 | 46.7 | 49.3 | selgen |
| DIV flip-flop delay (ps) | 29.2 | 39.2 | 22.7 | selgen |
| DCDL step, least to largest (ps) | 1.17 to 1.20 | 1.34 to 1.39 | 1.08 to 1.11 | refpath |
| DCDL range about mid code (ps) | −38.1, +36.6 | −44.0, +42.1 | −35.2, +33.8 | refpath |
| REFD path against the DIV path at mid TRIM (ps), within ±8 | −2.30 | −2.64 | −1.71 | refpath |
| PFD reset pulse at zero error (ps) | 27.3 | 35.8 | 21.9 | pfd |
| SLIP window W (ps), 12 to 26 | 17.5 | 23.8 | 13.3 | ipd |

### Ring tuning range

The three range rows come from their own bench, `ring`, which carries the ring with its real
loads (divider, selgen, prescaler, detector input and clock buffer). Each run tunes one band at
VCTRL = 0.45, 0.325 and 0.20 V, in that order, with the bias started at its operating point for
0.45 V. Ten bands are tuned: 00000, the five one-bit bands, 01111 and 11111 for the period law,
and 10101 and 01010 as checks. Because each bit is built from identical band units, the period
of every other band follows from the law

T = T0 + S + c2·(S² − Σ b_k·D_k²) + c3·(S³ − Σ b_k·D_k³), with S = Σ b_k·D_k,

where T0 is the period of band 00000 and D_k the step of the one-bit band k over it. The bends c2
and c3, fitted on 01111 and 11111, carry the period's growth faster than its load. Both terms
vanish on a one-bit band, and without them the plain sum of the steps misses band 11111 by up to
7.0 % at tt_25c and 9.6 % at ss_125c in the runs of the table below. Where the law misses a
check band by more than 1.5 %, the bench tunes all 32 bands and prints `fitted = 0`. Each run's
`ring_bands.csv` marks the tuned bands.

The table compares `signoff sim` of the ring bench (schematic, wire loads ×1) with the 32-band
sweep of the CI run of 113700d. The tt_25c and ss_125c runs are on commit 2335922 and the
ff_m40c run on 0717d37, whose ring bench is the same. Wall and CPU times are from a machine that
ran other simulations on most of its eight cores.

| figure | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|
| lowest frequency (GHz), ring bench | 1.396 | 1.429 | 1.197 |
| lowest frequency (GHz), 32-band sweep | 1.40 | 1.43 | 1.21 |
| highest frequency (GHz), ring bench | 8.367 | 6.511 | 10.185 |
| highest frequency (GHz), 32-band sweep | 8.37 | 6.53 | 10.20 |
| least band overlap (%), ring bench | 93.8 | 31.6 | 206.3 |
| least band overlap (%), 32-band sweep | 93.8 | 32.1 | 206.6 |
| largest miss of the law on a check band (%) | 0.43 | 0.49 | 0.99 |
| lock point of 2.5 GHz: band, place in the window, K_f (1/V) | 11111, 0.45, 2.46 | 10101, 0.48, 1.21 | 11111, 0.30, 6.23 |
| lock point of 4.6875 GHz: band, place in the window, K_f (1/V) | 01010, 0.48, 2.25 | 00101, 0.50, 1.11 | 10000, 0.51, 3.49 |
| wall time (min) | 6.6 | 5.4 | 10.2 |
| CPU time (min) | 12.9 | 10.3 | 18.4 |

The least overlap lies between bands 00000 and 00001 at every corner, both of them tuned. A
frequency read from a window of two or three cycles scatters by about 0.3 %, because the divider
and selgen load the phases differently from cycle to cycle, and this scatter sets most of the
law's miss.

## Random jitter by source

The noise budget runs at the points that the model's calibration keeps at N = 8 and N = 15 (the
band, VCTRL, K_f, PDAC and g of the same blocks run). The ring's sensitivity comes from 32 charge
kicks of 0.5 fC in one transient, and each ring device's .noise density at 12 bias points of the
cycle is projected on the sensitivity of the node it feeds before anything is summed. The
reference path and the mux are kicked on every switching net around the injected edge and the
REFD edge, and their .noise is taken at each kick time. The pump counts while its switches
conduct for the PFD's reset pulse, and the filter's R1 and bypass and the bias (R_G shown apart)
count as voltages on VCTRL. The reference source's own jitter is taken as zero. Every figure is
an estimate from the `blocks` bench of the clean-clone CI run of ee7772a, not a noise transient.

| source (ps rms), N = 8 / 15 | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|
| ring | 0.49 / 0.47 | 0.64 / 0.60 | 0.54 / 0.41 |
| mux | 0.30 / 0.27 | 0.43 / 0.37 | 0.30 / 0.23 |
| reference path | 0.29 / 0.29 | 0.47 / 0.47 | 0.19 / 0.19 |
| pump | 0.51 / 0.49 | 0.41 / 0.37 | 0.65 / 0.53 |
| filter | 0.19 / 0.16 | 0.12 / 0.10 | 0.31 / 0.18 |
| bias | 1.37 / 1.19 | 0.87 / 0.74 | 2.39 / 1.45 |
| R_G | 0.57 / 0.49 | 0.34 / 0.28 | 1.00 / 0.59 |
| clock buffer | 0.020 / 0.013 | 0.027 / 0.024 | 0.015 / 0.006 |
| total | 1.71 / 1.52 | 1.36 / 1.22 | 2.77 / 1.74 |

The bias V-to-I's noise through K_f sets the total at every corner. The plot below is drawn from
the tt_25c run of the noise bench on e613c4b at N = 15 (`benches/noise.py plot tt_25c`).

![phase noise by source](phase_noise.png)

## The loop bench and its CPU cost

The whole loop on transistors takes 59 to 80 minutes a corner, so the `loop` bench uses the two
runs that the specification allows in its place (section 10, Sign-off check). Each figure carries
the name of the run that made it.

1. Fitting pass. The ring bench's lock band search picks the band nearest 4.6875 GHz at
   VCTRL = 0.325 V. The core then starts from power-up in that band three times, with VCTRL and C1
   preset to 0.200, 0.325 and 0.450 V, and each run times the ring from 1.0 ns on (to 3.0 ns at
   0.200 V, where the ring can run below 2 GHz, and to 2.0 ns at the others). These
   points set flo, fpreset and fhi of the model oscillator (model/osc.va), and the DIV edges of the
   same runs give the DIV delay after N3 for the model divider (model/divider.va). The mux's REF
   path delay comes from the ring bench's mux copy deck and the SEL gate delay from the select bench's
   deck, in the lock band at that corner. The pump code nearest g = 0.20 follows from the fitted
   K_f, the pump table and C_t. The N = 8 band is seeded from the search's probes and started from
   power-up the same way, beside the settling run, and its lock point is printed (`fit_n8_*`).
2. Settling run (`settle_*`). pfd, cp, lpf, bias and refpath run on transistors around the fitted
   Verilog-A oscillator and divider, at the bench's codes: the lock band, the pump code above, mid
   TRIM and SDLY 10000. mdll_ctrl is not co-simulated with the circuits yet, so these are the
   bench's picks rather than the calibration's. A short REF pulse at 0.8 ns times the reference
   path, VCTRL is then preset to the frequency that puts DIV on REFD, and the first injection
   meets DIV 10 ps late. The run stops when DIV − REFD has stayed inside a 0.5 ps band for six REF
   cycles, or after 40 cycles, and `settle_settled` says which. Its settled VCTRL and C1 voltage
   start the transistor run.
3. Transistor run (`transistor_*` and the row figures). The whole core (benches/loop.sp with
   circuits/mdll_core.sp) starts at the settled VCTRL, held by the preset, with the pump and bias
   at their operating point there. It runs free until DIV has risen. One short REF pulse then
   lands 10 ps after a later DIV edge, no earlier than 4 ns, so that the PFD ends the pair idle,
   and the pump starts 0.1 ns after that REFD edge. The ring is timed again 1.5 ns later, INJ_EN
   rises, and REF is placed so that the first injection, one DIV cycle after the early pair, meets
   the settled DIV − REFD. Ten REF cycles follow: one to start, two counted, the 20 ps REF step
   (the corner's phase_step_s) and six of response. An unstepped twin of the run goes beside it
   in a second ngspice process. The two are one transient up to the step, and the step response
   is the stepped run less the twin.

The pump does not start cleanly (see the failures page, Pump: start transient after CP_EN). The
first pulse after the pump's start therefore comes 3 ns after it rather than 1.6 ns, and the
twin takes the pump's settling and any drift of the loop out of the step response.

Both runs are single transients in ngspice's pipe mode, paused to read the waveforms and to move
REF, the preset and the enables, so no part of a run is simulated twice. The pump's matching loop
rings for about 30 ns from a cold start, so in both runs the pump and bias nodes start from an
operating point of the two blocks at the preset (`.ic`). The settling run uses gear with a
relative tolerance of 1e-4 and a 5 ps step limit, and is run once more at 2 ps if its time step
collapses. The transistor run keeps the whole loop's 2 ps step limit.

| figure | run | meaning |
|---|---|---|
| `locked` | transistor | 1 when both counted REF cycles hold exactly 15 CLKOUT rising edges and the first correction after the step has the right sign |
| `count_ok`, `sign_ok` | transistor | the two parts of `locked` |
| `dj_ps` | transistor | injected CLKOUT cycle against the mean cycle, over the counted cycles |
| `power_mw` | transistor | supply power over the counted cycles |
| `g_loop` | transistor and twin | 1 − e[k+1]/e[k] over the six response cycles, e taken as the stepped run's DIV − REFD less the twin's (least-squares ratio) |
| `g_model` | model | the model's g at the same band and pump code |
| `step_err_pct` | transistor and twin against model | the larger of the VCTRL and DIV − REFD differences of the step responses, each over its transistor peak |
| `transistor_counted_spread_ps` | transistor | the difference of the two counted cycles' DIV − REFD |
| `transistor_twin_drift_ps` | twin | the twin's last DIV − REFD less the counted cycles' mean, the loop's own drift over the response |
| `settle_error_ps`, `settle_vctrl_v` | settling | mean DIV − REFD over the settled cycles, and VCTRL a quarter REF cycle before the last REFD edge |

The correction's sign is judged about the mean DIV − REFD of the two counted cycles. A REF step
that delays REFD takes DIV − REFD of the step cycle below that value, and a loop that corrects
takes the next cycle above it. A loop that runs but does not lock prints `locked = 0`, and a
simulation that fails ends the bench with an error.

The table holds `benches/run.py loop CORNER` runs of commit 2253269 on this machine (schematic,
model where a figure says so). The tt_25c run shared the machine with the ff_m40c run, and the
ff_m40c run also with the ss_125c run, with no other simulation running.

| figure | run | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|---|
| lock band, PDAC (the bench's picks) | fitting | 01010, 1 | 00101, 6 | 10000, 0 |
| core at 0.200 / 0.325 / 0.450 V (GHz) | fitting | 2.643 / 4.738 / 5.537 | 3.617 / 4.701 / 5.093 | 1.755 / 4.630 / 5.951 |
| N = 15 lock point (V), K_f (/V) | fitting | 0.3204, 2.55 | 0.3225, 1.28 | 0.3282, 3.51 |
| N = 8 lock point | fitting | band 11111 does not start | band 10111, 0.3792 V, K_f 0.76 /V | band 11111 does not start |
| DIV after N3, mux REF path, SEL gate (ps) | fitting | 30.23, 21.92, 4.94 | 40.04, 22.94, 6.31 | 23.68, 22.34, 4.05 |
| REF cycles, settled from cycle | settling | 8, 2 | 12, 5 | 16, 10 |
| settled DIV − REFD (ps), VCTRL (V) | settling | 4.45, 0.3189 | −3.85, 0.3208 | 5.32, 0.3272 |
| locked (count, sign) | transistor | 1 (1, 1) | 1 (1, 1) | 1 (1, 1) |
| DIV − REFD, start / counted / step (ps) | transistor | 7.11 / 5.48, 5.70 / −15.42 | −1.03 / −0.11, −0.85 / −22.21 | 6.69 / 13.50, 10.11 / −11.89 |
| VCTRL before the start and counted cycles' REFD (mV) | transistor | 318.698 / 318.987, 318.981 | 320.708 / 320.792, 320.981 | 326.855 / 327.047, 327.360 |
| twin's drift over the response (ps) | twin | −1.62 | −2.61 | −4.64 |
| response against the twin, step / six cycles (ps) | transistor and twin | −21.00 / 3.92, 3.04, 2.54, 2.10, 1.77, 1.48 | −20.84 / 4.46, 2.94, 2.39, 1.94, 1.57, 1.27 | −20.67 / 5.84, 4.39, 2.91, 1.38, 0.49, 0.02 |
| DJ of the injected cycle, mid TRIM (ps) | transistor | 8.01 | 4.44 | 12.00 |
| power (mW) | transistor | 0.601 | 0.521 | 0.773 |
| g_loop, g_model | transistor and twin, model | 0.189, 0.191 | 0.263, 0.204 | 0.326, 0.339 |
| step_err_pct (VCTRL, DIV − REFD) | against model | 6.3 (5.3, 6.3) | 15.2 (3.2, 15.2) | 15.2 (13.6, 15.2) |
| time steps, CPU (s), REF cycles | settling | 7,799, 40, 8 | 10,516, 45, 12 | 31,988, 139, 16 |
| time steps, CPU (s) of run and twin, REF cycles | transistor | 18,655, 341 and 341, 11.6 | 18,685, 357 and 361, 11.7 | 18,605, 373 and 360, 11.6 |
| minutes: search, fit, settling, transistor (model beside) | all | 0.99, 0.89, 0.70, 5.73 (1.25) | 1.18, 0.88, 0.78, 6.06 (1.22) | 1.67, 0.97, 2.75, 6.76 (1.41) |
| minutes in all | all | 8.3 | 8.9 | 12.8 |

At tt_25c the ten transistor cycles start in lock. The counted cycles read 5.48 and 5.70 ps,
1.0 to 1.3 ps above the settling run, with VCTRL flat within 6 µV, and the response against the
twin gives g_loop 0.189 against the model's 0.191. At ss_125c and ff_m40c the core locks at a
VCTRL well above the settling run's, at least 0.7 mV and 0.4 mV (the twins end at 321.57 mV, still
rising, and 327.64 mV, against 320.84 and 327.23 mV), so the run starts that far from its own lock
point. The counted cycles
then move (0.74 ps apart at ss_125c with VCTRL rising 0.19 mV a cycle, 3.4 ps apart at ff_m40c),
and only the twin keeps the step response clean. The step comparison passes at every corner, but
at ff_m40c it read 20.4 % when the first injection met DIV 4 ps off the settled error (commit
140a990), so its margin there depends on the start. The response of the transistors at ss_125c
is faster than the model's (g_loop 0.263 against 0.204). DJ follows DIV − REFD at mid TRIM and is
not a trimmed figure.

The bench took 20 to 28 minutes a corner before and now takes 8 to 13, in part because the
machine was quieter. The paused runs kept every vector of the core (see the failures page, Paused
runs kept every vector). With the deck's own saves the transistor run takes 341 s of CPU for 11.6
REF cycles at tt_25c, against 828 s for 11.0 before, when other simulations shared the cores. The
model's block figures take the fitting pass's mux, select and pump decks rather than running them
again, and the fitting pass runs three decks at a time.

`make loop-full` keeps the whole transistor loop at N = 15 from the tune pass on, at the 2 ps
step limit, for 32 REF cycles, with the lock test on the last 16 (about an hour a corner, run
outside CI). It picks its band from the ring bench's search and its pump code from the core's K_f
and the pump table, and runs at mid TRIM and SDLY 10000. The table holds its runs at every corner
(`benches/lock.py CORNER` of commit 145e077 at the 2 ps step, the whole loop that `make loop-full`
now runs, on the circuits of that commit, before the pump's repair; schematic). The three corners
ran at once beside other simulations, so wall and CPU times are those of a shared machine.

| figure | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|
| band, PDAC, g of the pump choice | 01010, 3, 0.206 | 00101, 7, 0.183 | 10000, 0, 0.264 |
| locked (lock test on the last 16 cycles) | 1 | 1 | 1 |
| settled DIV − REFD (ps) | +0.22 | −4.17 | +5.01 |
| largest \|DIV − REFD\| over the judged cycles (ps) | 0.50 | 5.02 | 5.01 |
| cycles to settle within 1 ps | 14 | 14 | 10 |
| DJ of the injected cycle, mid TRIM (ps) | 3.32 | 1.18 | 5.59 |
| power (mW) | 0.609 | 0.530 | 0.774 |
| time steps | 73,779 | 73,867 | 73,652 |
| CPU (s), all passes | 3,371 | 3,230 | 3,475 |
| REF cycles, all passes (lock run) | 45.7 (35.1) | 45.7 (35.1) | 45.6 (35.0) |
| wall time (min) | 65.5 | 63.4 | 69.0 |

The first attempt at these runs failed at every corner. The lock run stopped after 60 minutes of
wall time, the run helper's default cap, while the three corners and seven other simulations
shared the eight cores. The lock run now has a cap of four hours.

On the present circuits `make loop-full CORNER=ff_m40c` (commit da95cce, schematic) picks band
01111 and PDAC 2 (g = 0.192) and locks. DIV − REFD settles to +1.43 ps and moves by less than
0.01 ps a cycle from the 20th REF cycle after the first injection, and over the last 16 cycles
the largest |DIV − REFD| is 1.46 ps, DJ at mid TRIM is 2.62 ps and the power is 0.770 mW. The run
took 73,724 time steps and 2,223 s of CPU, and 79 minutes of wall time beside a CI run.

`make loop-full N=8 CORNER=...` runs the same loop at N = 8, in the band that the ring bench's
search picks for 2.5 GHz (DR-42). The table holds its runs at tt_25c and ff_m40c
(`benches/lock.py --full --n=8 CORNER`, schematic). The ff_m40c run started on commit db4eb8c,
whose selgen differs from today's only in the capacitors of its force path and the length of the
idle clear's discharge stack, which are idle in this loop (FORCE is low). The tt_25c run ran on
commit f18a188, after the first 2/3 cell's loads were made rvt (below). Both runs used the pump
before its currents were halved, and other simulations shared the machine.

| figure | tt_25c | ff_m40c |
|---|---|---|
| band, PDAC, g of the pump choice | 11111, 3, 0.216 | 11111, 0, 0.270 |
| locked (lock test on the last 16 cycles) | 1 | 1 |
| settled DIV − REFD (ps) | +0.22 | +8.19 |
| largest \|DIV − REFD\| over the judged cycles (ps) | 0.25 | 8.20 |
| cycles to settle within 1 ps | 13 | 11 |
| DJ of the injected cycle, mid TRIM (ps) | 2.65 | 4.79 |
| shortest CLKOUT half period (ring periods), at least 0.4 | not kept | 0.475 |
| power (mW) | 0.528 | 0.587 |
| time steps, CPU (s), all passes | not kept | 75,047, 2,091 |
| wall time (min) | 30 | 56.0 |

At ff_m40c DIV − REFD swung from +14.2 ps at the first injection to −49.4 ps in the sixth cycle
before it settled, so the bench's bandwidth estimate from the first cycles (−44 MHz) does not
describe this response. PDAC 0 still gives g = 0.27 there, above the 0.259 of the window (see
Known limits). At tt_25c the first runs (commits 580c186 and bc8e2dc) stopped in the free run
with "free run shows 0 DIV edges": in band 11111 P2 and N2 cross near 0.28 V, and the first 2/3
cell's lvt loads shrank MOUT to a 48 ps pulse that selgen's arm flip-flop missed (see the
failures page, Divider: MOUT too narrow for selgen in band 11111 at tt_25c). With rvt loads MOUT
is one ring period wide, and the run locks and settles within 0.25 ps of REFD. Its CLKOUT half
period and step count were not kept.

Nearly all of ngspice's time goes into evaluating the BSIM-CMG devices (about 28 ms a time step,
85 % of it device evaluation), and the step limit sets the number of steps. A 1 ps limit costs
about 100 s of CPU a REF cycle, so the whole loop and the transistor run use a 2 ps limit. The
table holds the three runs
made at tt_25c to choose it (`benches/loop.py tt_25c` with its step limit set to each value), on
the earlier circuits, whose loop held 665 devices (597 in the IP, 56 in the BUFx24
clock-tree root and 12 in the stimuli). Seven simulations shared the eight cores, so CPU seconds
are higher than on an idle machine. Every figure is from the schematic.

| step limit | locked | settled DIV − REFD (ps) | largest difference from the 1 ps run (ps) | DJ (ps) | power (mW) | time steps | CPU (s) | REF cycles |
|---|---|---|---|---|---|---|---|---|
| 1 ps | 1 | −2.47 | | 22.86 | 0.449 | 121,471 | 3,828 | 37.8 |
| 2 ps | 1 | −2.31 | 0.21 (cycle 4) | 22.71 | 0.450 | 61,146 | 2,252 | 37.8 |
| 3 ps | 1 | −2.38, still moving 0.02 ps a cycle | 0.19 (cycle 6) | 23.06 | 0.450 | 40,768 | 1,637 | 37.8 |

Both coarser limits stay within 0.3 ps of the 1 ps run over the 24 cycles. The 3 ps run never
settles, though. Its error creeps from −2.83 to −2.38 ps while the 1 ps and 2 ps runs are flat
from the eighth cycle on, so a longer run would leave the 0.3 ps band. The loops therefore use 2 ps.

`make step-check` repeats the 1 ps and 2 ps runs side by side and fails when DIV − REFD differs by
more than 0.3 ps in any cycle. The table above comes from the three separate runs, and the target
itself has not been run yet.

## Block benches and their run time

The `blocks` bench measures the block figures that the model reads at one corner, then runs the
model and the noise budget on them (`benches/run.py blocks`), with the select control cases
that the design review's checks read at every corner. Six block benches run three at a time,
longest first, and the ring and divider benches keep two decks running at a time of their own.
The noise runs start as soon as the ring part has its band table. The detector, prescaler and
start-up benches give no figure that the model reads, so they run in the `checks` bench
(`benches/run.py checks`), which the planted filter fault does not run again.

| bench | what it runs in `blocks` or `checks` | what the model or a row reads |
|---|---|---|
| ring | the bands about the lock points of 2.5 and 4.6875 GHz, each at 0.45, 0.325 and 0.20 V, the lock run in the 4.6875 GHz band, the mux paths in the ring at both lock points, and the mux copy run | band table, lock band, K_s, lock frequency, mux delay (copy); mux skew |
| selgen | N = 8 (with SKIP) and 15 at 4.6875 GHz, N = 8 at 2.5 GHz, FORCE on a stopped ring, two releases, and INJ_EN raised and dropped on DIV edges, with the real inj_mux on SEL, SELB and the FB pair | DIV flip-flop and SEL gate delays, the worst of the three runs; `skip_ok`, `force_open_ok`, release timing, `enable_ok` |
| noise | ISF kicks and .noise of the ring, pump, bias and reference path | `rj_ps` |
| divider | eight codes at 4.6875 GHz | count check |
| cp | DC table of the 16 codes | I_cp at every code, I_acq |
| refpath | the delay line at codes 0, 32 and 63 in one run at 1 GHz, and the clock buffer | DCDL step and range, REFD after REFP at the mid code, buffer delay |
| pfd | phase sweep | reset pulse at zero error |
| ipd (`checks`) | the SDLY sweep, EARLY against SDLY at the N = 15 lock point with injection on and off and ±25 mV on the mux's REF devices, at the N = 8 lock point with injection on, and the SLIP window | the review's checks (SLIP window, EARLY split and SDLY's room at both lock points, SDLY step) |
| startup (`checks`) | power-up in bands 11111 and 00000 with REF static, then the latched ring released by a two-cycle FORCE with the bias ramping | `powerup_ok`, `startup_ok`, `latched_before_force` |
| prescale (`checks`) | counts over gates of one REF cycle in three bands | `prescale_count_error_worst` |

The ring bench first tunes one guessed band for each lock point, read from the tt_25c table
scaled to the corner. It then tunes the neighbours of the band that band search would keep among
the tuned bands, until that band has both its neighbours tuned. Because the presets fall with the
code, no band left out can lie nearer the target, so the model gets the same kept band and
neighbours that it would take from all 32 bands. Where the tuned bands do not fall in code order,
all 32 are tuned. Each band is tuned by the same run as in the `ring` bench, and the lock and mux
runs are that bench's own, so a band that both benches tune gives the same figures.

The delay line's step is the mean over the whole line, and its range runs from the mid code to
either end, so codes 0, 32 and 63 give all three. The run clocks the line at 1 GHz and changes the
code just after REF falls, as the 64-code sweep does.

### Sweeps outside the blocks bench

The sweeps that feed no row, no model figure and no review check are make targets: the delay
line's 64 codes, the divider's speed sweep and the pump's pulse and match runs. `make
block-sweeps CORNER=...` runs them with the detector, select and prescaler benches, and each bench
also runs alone (`make ipd`, `make selgen`, `make refpath`, `make divider`, `make cp`, `make
prescale`). `make startup` holds FORCE for N + 2 cycles at every corner. `make divider` and `make
ipd` read the band table of the same corner's ring bench run, so run `benches/run.py ring CORNER`
first. The figures below come from the blocks bench of commit 7f83341, which ran every one of
these (`benches/run.py blocks CORNER`, schematic). The detector and divider figures of today's
circuits are in Detector, mux and divider at the lock points.

| figure | tt_25c | ss_125c | ff_m40c | bench |
|---|---|---|---|---|
| SKIP gives every other SEL pulse (skip_ok) | 1 | 1 | 1 | selgen |
| FORCE opens SEL on a stopped ring (ps) | 49.6 | 68.2 | 38.0 | selgen |
| FORCE's release retimed by P1 | 1 | 1 | 1 | selgen |
| DCDL step, least to largest (ps) | 1.17 to 1.20 | 1.34 to 1.39 | 1.08 to 1.11 | refpath |
| REFD path against the DIV path at mid TRIM (ps), within ±8 | −2.14 | −2.55 | −1.51 | refpath |
| pump up/down mismatch over the window (%) | 1.18 | 2.97 | 0.41 | cp |
| least GCAL current against I_cp | 0.274 | 0.270 | 0.274 | cp |
| prescaler count error, worst (counts) | −1 | −1 | 1 | prescale |
| ring running after a two-cycle FORCE (startup_ok) | 1 | 1 | 1 | startup |

The prescaler bench counts as the core does. Its clear is tied low, CNT_EN is high for one REF
period, and the count is the difference of the readings just before the gate and just before the
next. Each count is held against the ring's own frequency over the gate, and a count within one
of it is the quantisation of a single gate. At ss_125c the fast band (6.72 GHz) counted 22 against
21.5 cycles, band 10000 counted 10 against 9.67, and the kit clock at 8.40 GHz 27 and 26 against
26.9, all within one count, with no output edge while stopped.

### Detector, mux and divider at the lock points

These benches load each block as the core does and run it where the loop runs: at the lock
points of N = 8 and N = 15 of the corner, with the ring's own edges. All figures are from the
schematic with wire loads ×1.

**Mux paths.** The ring bench runs the ring with its real loads and the real reference path at
each lock point. With FORCE low the ring runs and the FB path (stage 3 to stage 0) is timed. FORCE
then opens SEL, and one REF pulse passes the REF path (refpath's REFP and REFN to stage 0). Each
delay runs from the input's differential crossing to the P0/N0 crossing. The injected edge is REFP
rising, which makes the output fall, so the falling column is the one that trim must take up. The
figures come from `benches/run.py ring CORNER` on commit 2a0f016.

| figure | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|
| N = 15 lock point: band, VCTRL (V) | 01010, 0.328 | 00101, 0.341 | 01111, 0.325 |
| REF path, output falling / rising (ps) | 25.85 / 25.67 | 27.91 / 27.49 | 26.40 / 26.11 |
| FB path, output falling / rising (ps) | 33.08 / 31.41 | 33.39 / 32.19 | 32.99 / 30.83 |
| REF path less FB path, falling / rising (ps) | −7.23 / −5.74 | −5.48 / −4.71 | −6.58 / −4.72 |
| N = 8 lock point: band, VCTRL (V) | 11111, 0.315 | 10101, 0.330 | 11111, 0.277 |
| REF path, output falling / rising (ps) | 45.18 / 44.63 | 45.25 / 43.77 | 49.59 / 49.78 |
| FB path, output falling / rising (ps) | 56.62 / 55.03 | 57.80 / 56.64 | 57.72 / 54.95 |
| REF path less FB path, falling / rising (ps) | −11.44 / −10.41 | −12.55 / −12.87 | −8.13 / −5.18 |
| `mux_skew_ps`, the largest of the four | 11.44 | 12.87 | 8.13 |
| wall time of the two mux runs side by side (s) | 31 | 36 | 39 |

REFP's edge is much sharper than stage 3's, so the REF path is 5 to 13 ps faster than the FB
path, against the 2 ps that the two identical copies gave. TRIM's ±30 ps takes this up, but at
N = 8 it spends up to 12.6 ps of that range. The mux copy run is kept for the delay that the
model reads (`mux_delay_ps`), and its figure is unchanged.

The ring bench's range figures moved when the detector's stage-0 inputs grew from 5 to 8 fins to
match a ring-stage input: fmin 1.384, 1.417 and 1.184 GHz, fmax 8.193, 6.372 and 9.959 GHz and
least overlap 94.8, 31.9 and 205.8 % at tt_25c, ss_125c and ff_m40c (against 1.396, 1.429 and
1.197 GHz, 8.367, 6.511 and 10.185 GHz, and 93.8, 31.6 and 206.3 % before). The N = 15 lock point
moved most at ss_125c, from 0.324 to 0.341 V, where K_f falls from 1.11 to 0.86 /V, and at
ff_m40c it moved from band 10000 to 01111.

**Sampler delay at the lock points.** SDLY must hold EARLY's split, with injection on, at the
lock points of N = 8 and N = 15. The detector bench runs the split there with the real bias, the
band code on the mux and its next stage, and P0 and N0 loaded as in the core. The blocks bench
runs every case at N = 15 and the injection-on split at N = 8 (placed within its SDLY step), at
lock points typed in from the ring bench of 2a0f016. `make ipd` takes the lock bands from the
same corner's ring run instead, with VCTRL interpolated between its three tuning points (up to
11 mV from the ring bench's refined lock point), adds the fine position at N = 8, and runs the
split in each neighbouring band that reaches the lock frequency. The figures come from
`benches/ipd.py CORNER full` on commit 3053e34.

| figure | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|
| SDLY step, least to largest (ps), at most 1.5 | 1.16 to 1.23 | 1.32 to 1.46 | 1.05 to 1.12 |
| SDLY range, REFP to the sampler clock (ps) | 49.5 to 86.4 | 67.3 to 110.1 | 37.5 to 71.6 |
| N = 15 lock point: band, VCTRL (V) | 01010, 0.329 | 00101, 0.352 | 01111, 0.325 |
| stage-0 delay after REFP at the split, N = 15 (ps) | 27.7 | 29.1 | 28.7 |
| split code, N = 15 | 11 | 6 | 18 |
| room below and above the split, N = 15 (ps) | 12.6, 24.4 | 8.1, 34.7 | 19.4, 14.7 |
| split code in the neighbouring bands, N = 15 | 12 (01001), 10 (01011) | 6 (00100), 5 (00110) | 18 (01110), 17 (10000) |
| split code with +25 and −25 mV on the mux's REF devices, N = 15 | 12, 10 | 7, 5 | 17, 18 |
| split code with injection off, N = 15 | 10 | 5 | 17 |
| fine split inside its step: injection on at 0, +25, −25 mV, then off | 1, 1, 1, 1 | 1, 1, 1, 0 | 1, 1, 1, 0 |
| N = 8 lock point: band, VCTRL (V) | 11111, 0.319 | 10101, 0.336 | 11111, 0.282 |
| stage-0 delay after REFP, N = 8 (ps) | 50.9 | 49.2 | 54.7 |
| split code, N = 8 | 31 | 21 | above 31 |
| room below and above the split, N = 8 (ps) | 36.4, 0.5 | 28.1, 14.8 | none |
| split code in the neighbouring bands, N = 8 | 31 (11110) | 21 (10100), 20 (10110) | above 31 (11110) |
| SLIP window W on both sides (ps), 12 to 26 | 17.5 | 23.8 | 13.3 |

The N = 15 split lies inside the range at every corner, with at least 6.6 ps of room (band 00110
at ss_125c). The N = 8 split does not: it sits on the last step at tt_25c and beyond it at
ff_m40c. The detector part, now in the checks bench (`benches/ipd.py CORNER` on commit bba0585, tt_25c and
ff_m40c side by side) took 5.8 minutes at each corner, and at tt_25c it ran N = 8 at 0.315 V and
found the split above code 31 there too. Commit bba0585 also leaves the tree root off the deck's
clock buffer, which gives the same stage-0 delay (27.77 ps at tt_25c, N = 15). Known limits and ipd, attempt 2 give the cause. Where the
interpolated split falls outside its step (`ok` 0, by at most 1.0 ps) the sampler's decision near
the split depends on its state before the edge, as ipd, attempt 1 describes.

**Divider speed.** `make divider CORNER=...` first counts every code at 4.6875 GHz, then clocks
codes 0 and 7 from the ring's fmax upwards in steps of an eighth of it, until a code miscounts or
the sweep reaches 1.5 times fmax. fmax comes from the band table of the same corner's ring bench
run, and the target fails plainly when there is none. P2 and N2 come from a copy of a ring stage
in band 00000 at VCTRL = 0.45 V, driven by kit inverters and biased by the real bias block, so
the divider sees the ring's own edge shape and drive. The stage is loaded as stage 2 is in the
core: stage 3, the prescaler, selgen's balance pairs and the divider. The figures come from
`benches/divider.py CORNER full` on commits 2a0f016 (tt_25c, ss_125c) and 3053e34 (ff_m40c),
whose divider bench is the same, with fmax from the ring bench runs above.

| figure | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|
| ring fmax (GHz) | 8.193 | 6.372 | 9.959 |
| highest step that codes 0 and 7 pass (GHz) | 12.29 | 9.56 | 14.94 |
| against fmax, target at least 1.25 | 1.5 | 1.5 | 1.5 |
| P2's 20 to 80 % rise at the top step (ps) | 12.5 to 12.8 | 17.0 to 17.5 | 10.0 to 10.3 |
| every code counts right at 4.6875 GHz | 1 | 1 | 1 |
| wall time (min) | 5.4 | 6.1 | 4.6 |

The divider passed every step, so 1.5 times fmax is a lower bound. P2 swings rail to rail at
every step.

### Select generator against the real multiplexer

The select bench loads SEL and SELB with the real inj_mux (52 fins of select gates), biased by the
bias cell, and puts the mux's FB pair on P3 and N3 and a stage input of 8 fins on every other
phase (DR-30). Its INJ_EN run raises INJ_EN through a flip-flop on DIV, as the sequencer does on
REFD in lock, so the edge lands inside a SEL window, and drops it the same way two REF cycles
later (N = 8 at 4.6875 GHz). The run passes (`enable_ok`) when the first window is full width
(at least 0.4 T, its edges T/4 − 10 ps clear of every FB edge), SEL pulses in exactly the REF
cycles in which INJ_EN was high, and the idle clear releases within 1 ns of INJ_EN rising and
stays released for at least 1.5 ns after it falls. The figures come from `benches/selgen.py
CORNER full` of commit bc8e2dc, on the schematic.

| figure | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|
| SEL clearance, N = 8 and 15 at 4.6875 GHz (ps), target 43.3 | 47.0 | 44.6 | 48.2 |
| SEL gate delay (ps) | 6.06 | 7.69 | 5.10 |
| DIV flip-flop delay (ps) | 30.0 | 40.2 | 23.0 |
| INJ_EN edge after the replaced N3 edge (ps) | 52.1 | 67.4 | 41.0 |
| first window after INJ_EN (T), and its clearance (ps) | 0.504, 47.0 | 0.507, 44.6 | 0.503, 48.2 |
| idle clear released after INJ_EN rises (ps) | 311 | 546 | 174 |
| idle clear set after INJ_EN falls (ps) | at least 2,619 | at least 2,598 | 1,983 |
| FORCE opens SEL on a stopped ring (ps) | 62.2 | 89.6 | 45.6 |
| SEL closes after P1 on FORCE's release (ps) | 5.62 | 7.49 | 4.61 |
| wall time (s), beside other simulations | 636 | 532 | 403 |

Where the clear had not set by the end of the record, the figure is the time to the end, a lower
bound. The mux's load raised the SEL gate delay by about 1 ps at every corner (4.94, 6.37 and 4.05
ps with two kit inverters as the load, CI run of 0399a9b), and FORCE's opening delay grew from 38
to 68 ps to the figures above. At ss_125c the clearance now leaves 1.3 ps over its target, against
3.3 ps with the lighter load.

### Run time

The table gives each bench's CPU seconds, summed over its own ngspice runs from the `cpu.csv`
that the blocks bench writes, before (commit 7f83341, ten benches) and after the cut (commit
dfb9d4a), schematic. CPU seconds of one deck grow with the machine's load. At tt_25c and ff_m40c
the two commits ran side by side, on a machine otherwise nearly idle at tt_25c and beside other
simulations at ff_m40c (load about 10). At ss_125c the run before the cut shared the eight cores
with other simulations and a second blocks bench (load 25 to 30), and the run after it had a
lighter load (10 to 20). The noise bench did not change, so its CPU shows the load. Under the load of the ss_125c run, the tt_25c bench of
7f83341 took 39.4 CPU minutes and 22.2 minutes of wall time.

| bench | tt_25c, before | tt_25c, after | ss_125c, before | ss_125c, after | ff_m40c, before | ff_m40c, after |
|---|---|---|---|---|---|---|
| ring | 408 | 197 | 594 | 221 | 570 | 308 |
| selgen | 173 | 106 | 346 | 102 | 187 | 113 |
| noise | 104 | 92 | 136 | 99 | 188 | 192 |
| divider | 220 | 110 | 289 | 105 | 210 | 107 |
| refpath | 175 | 16 | 228 | 15 | 168 | 15 |
| cp | 94 | 29 | 85 | 29 | 84 | 31 |
| pfd | 30 | 27 | 29 | 26 | 29 | 30 |
| ipd | 166 | – | 391 | – | 169 | – |
| startup | 123 | – | 113 | – | 121 | – |
| prescale | 63 | – | 57 | – | 120 | – |
| model | 9 | 7 | 9 | 9 | 7 | 5 |
| all (CPU min) | 26.1 | 9.7 | 37.9 | 10.1 | 30.9 | 13.4 |
| whole bench, wall (min) | 7.5 | 3.0 | 22.0 | 6.4 | 11.8 | 6.5 |

The bench now takes 10 to 13 CPU minutes a corner against 26 to 38 before, and 6.2 to 6.5 minutes
of wall time with three workers under that load. Commit a4a054d, which sets the first band guess
at ff_m40c from that corner's own table, gave the same figures at ss_125c and ff_m40c in two runs
side by side on a quiet machine: 9.7 and 11.3 CPU minutes, 3.2 and 3.7 minutes of wall time. Its
ring bench tunes 5 bands at tt_25c and ff_m40c and 8 at ss_125c, where the first guess of the
4.6875 GHz band is one band off. The ring is the longest bench (2.5 to 6.4 minutes), then the noise
bench and selgen.

Commit d85caf2 put the detector, start-up and prescaler benches and selgen's SKIP, FORCE and
release runs back into the bench, because the review's checks read them at every corner. With
them, `signoff sim` of the blocks bench at ss_125c took 14.6 CPU minutes (the tree committed as
d85caf2), and in the clean-clone CI run of bd2bc5e the bench took 11.5 to 12.5 minutes of wall
time a corner beside the other benches (schematic).

### Figures before and after the cut

Every figure that a row or the model reads, at the commits of the table above
(`benches/run.py blocks CORNER`). Model figures come from the model, the others from the
schematic.

| figure | tt_25c before | tt_25c after | ss_125c before | ss_125c after | ff_m40c before | ff_m40c after |
|---|---|---|---|---|---|---|
| tracking bandwidth, worst case (MHz), model | 10.28 | 10.26 | 10.81 | 10.52 | 44.32 | 44.53 |
| supply jitter, 5 mV at 20 MHz (ps pk-pk), model | 8.42 | 8.42 | 26.59 | 27.05 | 8.55 | 8.55 |
| random jitter (ps rms), estimate | 1.797 | 1.797 | 1.138 | 1.138 | 4.103 | 4.103 |
| injected-cycle offset at mid TRIM (ps), model | −2.00 | −2.00 | −2.39 | −2.38 | −1.39 | −1.39 |
| lock band at 4.6875 GHz | 10 | 10 | 5 | 5 | 16 | 16 |
| K_s at the lock run (1/V) | 0.284 | 0.284 | 0.903 | 0.917 | −0.322 | −0.322 |
| frequency of the lock run (GHz) | 4.7029 | 4.7029 | 4.6858 | 4.7041 | 4.7240 | 4.7240 |
| mux delay (ps) | 21.92 | 21.92 | 22.94 | 22.94 | 22.34 | 22.34 |
| DIV flip-flop delay (ps) | 29.37 | 29.37 | 39.16 | 39.16 | 22.66 | 22.66 |
| SEL gate delay (ps) | 4.94 | 4.94 | 6.37 | 6.37 | 4.05 | 4.05 |
| PFD reset pulse (ps) | 27.34 | 27.34 | 35.85 | 35.85 | 21.92 | 21.92 |
| I_cp up at PDAC 8 (µA) | 23.43 | 23.43 | 23.35 | 23.35 | 26.24 | 26.24 |
| REFD after REFP at mid TRIM (ps) | 31.50 | 31.50 | 41.71 | 41.70 | 24.13 | 24.13 |
| DCDL step, mean (ps) | 1.184 | 1.184 | 1.366 | 1.364 | 1.096 | 1.095 |
| DCDL range about mid code (ps) | −38.06, +36.56 | −38.06, +36.53 | −44.00, +42.08 | −43.98, +41.96 | −35.20, +33.83 | −35.20, +33.82 |
| clock buffer delay (ps) | 41.16 | 41.16 | 55.54 | 55.54 | 31.19 | 31.19 |

The pump, PFD and select generator runs give the same values as before, and so do the mux run at
every corner and the lock run wherever the lock band was tuned before. The delay line's three codes stay within
0.12 ps of the sweep, a tenth of a TRIM step. The model uses the bands 01001 to 01011, 11110 and
11111 at tt_25c, 00100 to 00110 and 10100 to 10110 at ss_125c, and 01111 to 10001, 11110 and
11111 at ff_m40c. Those that the old bench took from the period law are now tuned, and their
tuning points move by at most 0.31, 0.63 and 0.28 % at the three corners, inside the 1.5 % that
the law may miss a tuned band by (Ring tuning range). At ss_125c the lock band 00101 came from the
law before, so its lock run sits 3.6 mV higher, K_s moves by 1.5 % and the lock frequency by
0.4 %. The model's g in that band moves by 2.4 % and the worst bandwidth by 2.7 %, against the
10 % allowed for g's measurement in the bandwidth budget. No pump code changed at any corner. The
ff_m40c bandwidth misses its row before and after the cut (see Known limits).

## Cold start

The model bench runs mdll_ctrl, as written in rtl/mdll_ctrl.sv, through Verilator's d_cosim
inside an ngspice deck, around a REF-cycle model of the ring, prescaler, detectors, pump and
filter in Verilog-A (doc/coldstart.md). Its parameters come from the block benches of the same
run: all 32 bands from the tuned bands and a period law in the band code, the pump table by code
at the lock point, SDLY's and TRIM's steps, the mux's REF and FB paths and SLIP's window. The
GCAL current (0.275 of I_cp) and 20 ns of bias settling are typed, because no bench prints them,
and the model bench's decisions carry no timing noise. The run starts from power-up with the
ring latched and ends at LOCKED or CAL_FAIL (`signoff sim` of the model bench on c12360d, model).

| corner | N = 8 | N = 15 | coldstart_us |
|---|---|---|---|
| tt_25c | 612.5 cycles, LOCKED | 580.5 cycles, LOCKED | 1.96 |
| ss_125c | 712.5 cycles, LOCKED | 646.5 cycles, LOCKED | 2.28 |
| ff_m40c | CAL_FAIL after 412.5 cycles at SDLY 31 | 752.5 cycles, LOCKED | none |

At ff_m40c the ipd bench finds EARLY's N = 8 split beyond SDLY's range, and the co-simulated
logic ends there in CAL_FAIL, so the cold-start row is open. At tt_25c the ipd bench finds no
N = 8 split either, and the model places it from the ring bench's REF-path delay (SDLY 25).

## Rows of the checks bench

The checks bench's pass figures are rows of the project's own configuration, so signoff runs the
bench at every corner (`signoff sim` of the checks bench on c12360d, schematic).

| row | limit | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|---|
| power-up, bands 11111 and 00000 at VCTRL 0.20 and 0.45 V (SEL closed, ring running) | 1 | 1 | 1 | 1 |
| latched ring held until FORCE, then started by a two-cycle FORCE | 1 | 1 | 1 | 1 |
| SLIP window W, late and early (ps) | 12 to 26 | 17.6, 17.4 | 24.0, 23.8 | 13.4, 13.3 |
| SLIP clear at 10 ps and set at W + 5 ps | 1 | 1 | 1 | 1 |
| EARLY's split inside SDLY's range at both lock points | 1 | **0** | 1 | **0** |
| prescaler count error over one REF period (counts) | −1 to 1 | −1 | −1 | 1 |
| prescaler edges while CNT_EN is low | 0 | 0 | 0 | 0 |
| first armed cycle skipped after SKIP, launched 0 and 800 ps after DIV, N = 8 and 15 | 1 | 1 | 1 | 1 |
| retimed SKIP ahead of ARM's fall (ps) | ≥ 30 | 194 | 186 | 198 |
| EARLY and SLIP retimed on REFD's fall (EARLY 1 at SDLY 0, 0 at SDLY 31) | 1 | 1 | 1 | 1 |
| least time from REFD's fall to a change of EARLY or SLIP (ps) | ≥ 0 | 47.8 | 66.9 | 35.2 |

EARLY's N = 8 split is the open item sdly_range_n8: one SDLY offset cannot hold both lock points.

## Start-up

At power-up the ring can settle with both outputs of every stage equal, alternating low and high
round the ring, and then it gives selgen no edge. FORCE opens SEL directly, so stage 0 follows REF
and the ring leaves that state, and only FORCE's release is retimed by the ring.

selgen holds SEL closed from power-up while INJ_EN and FORCE are low, so only FORCE opens it
before the first injection. A latched ring gives the held-force and armed flip-flops no clock, so
an idle clear sets both to rest once INJ_EN and FORCE have both been low for a while. The clear's
timing node starts at 0 V, so the clear holds from the first moment of power-up. It releases
within 0.55 ns of INJ_EN or FORCE rising, well before the next arming (N − 1 ring periods after
REFD, about 2.8 ns). It sets no sooner than 2.0 ns after both fall (ff_m40c, later at the other
corners), by when a running ring has clocked the same levels into both flip-flops, so it never
moves a SEL edge. SEL opens only through the armed flip-flop, which the ring clocks, and never
follows the REF-domain INJ_EN line itself (DR-45).

You can run the start-up bench alone with `.venv/bin/python benches/startup.py CORNER`. It makes
three runs on the reference path, bias, ring, divider, select generator, PFD and clock buffer:

| run | start | stimulus | passes when |
|---|---|---|---|
| powerup_11111, powerup_00000 | both supplies ramped from 0 V over 1 ns, stage 0 kicked as in the loop benches | REF static, INJ_EN and FORCE low, V_c at 0.25 V, band 11111 or 00000 | from the end of the ramp SEL stays below 0.2 VDD and SELB above 0.8 VDD, and in each half of the last 2 ns every stage's differential output swings at least half the supply with stage 0 above 1 GHz |
| latched | the eight phases held at their latched levels by switches for 1.3 ns, then free, with the bias ramping from half its current and REF running | FORCE at 6.1 ns for two REF cycles (N + 2 = 17 under `make startup`) | the ring runs over the last of 2.5 REF cycles after the release with SEL closed |

The latched run also reports whether the ring held its latch through the REF cycle before FORCE,
that is whether the two outputs of every stage stayed within VDD/4 of each other. REF's edges
kick the latched stage 0 through the mux's off REF branch by 79 to 97 mV, which is no edge. The
figures below come from `benches/startup.py CORNER` of commit a02da56, on the schematic, with the
three corners run at once beside other simulations.

| figure | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|
| power-up: SEL closed and ring running, bands 11111 and 00000 (`powerup_ok`) | 1 | 1 | 1 |
| ring after power-up, bands 11111 and 00000 (GHz) | 2.01, 5.90 | 1.70, 5.62 | 2.11, 5.58 |
| SEL's peak after the ramp, bands 11111 and 00000 (mV) | 13.8, 19.9 | 9.5, 18.0 | 17.8, 20.5 |
| SEL's peak within the ramp, bands 11111 and 00000 (mV) | 116, 119 | 61, 59 | 160, 176 |
| ring latched until FORCE (largest split of a stage, mV) | 1 (87.7) | 1 (78.9) | 1 (97.1) |
| first edge after FORCE (ps) | 57.4 | 76.4 | 44.3 |
| ring after the release (GHz), band 00010 at 0.325 V | 6.86 | 5.65 | 7.73 |
| SEL closed after the release (`startup_ok`) | 1 | 1 | 1 |
| CPU (s), four ngspice runs | 219 | 212 | 219 |

Within the 1 ns supply ramp, below about 0.4 V of supply, the gates cannot follow and SEL rises a
little before it closes for good. At ff_m40c it reaches 160 to 176 mV at 0.34 to 0.37 V of
supply, which is more than the 0.2 VDD that the run holds it to once the supply is up. Nothing in
the ring runs at that supply (see SEL through a fast supply ramp, attempt 1).

`make startup` holds FORCE for N + 2 = 17 cycles, as the sequencer does, at every corner, after
the same two power-up runs. It was run on commit a02da56 at the three corners at once, beside other
simulations (`.venv/bin/python benches/startup.py CORNER full`, schematic):

| figure | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|
| power-up runs pass (`powerup_ok`) | 1 | 1 | 1 |
| ring latched until FORCE (largest split of a stage, mV) | 1 (87.7) | 1 (78.9) | 1 (97.1) |
| first edge after FORCE (ps) | 57.4 | 76.4 | 44.3 |
| ring running after the release (`startup_ok`) | 1 | 1 | 1 |
| ring frequency after the release (GHz), band 00010 at 0.325 V | 6.86 | 5.65 | 7.71 |
| SEL closed after the release | 1 | 1 | 1 |
| bias drift between FORCE and its release (%) | 0.0091 | 0.0090 | 0.0123 |
| wall time, CPU (s) | 756, 480 | 723, 462 | 750, 484 |

## Supply droop

The IP shares its supply with the core it clocks, so a droop moves the ring's frequency while the
loop is locked. With injection on, the first REF cycle after a droop of ΔV carries
T_ref·K_s·ΔV of error in DIV − REFD (64 ps × K_s[1/V] for 20 mV), and the tracking loop then
removes the frequency error over the following cycles. Each cycle's error must stay within T/8
(26.7 ps at N = 15) to keep injection, and SLIP must not be set in 4 of any 16 cycles, or the lock
detector sets LOL. SLIP is set when DIV and REFD are more than W apart (W from the ipd bench:
17.5, 23.8 and 13.3 ps at tt_25c, ss_125c and ff_m40c in the CI run of 0399a9b).

### The droop bench

`make droop` runs `benches/droop.py`, which takes the whole core on transistors, with the ipd,
from a locked start as the loop bench's transistor run does. It settles each corner first (ring
search, fit and settling run, as in the loop bench), then runs N = 15 at every corner with the
supply dropped and raised by 20 mV (100 ps edge) 20 ps after a REFD edge and held for 18 REF
cycles, three runs at a time. It prints each cycle's DIV − REFD, SLIP and VCTRL, and for each run
the first cycle's change, the largest error, whether every cycle is within T/8, the SLIP count and
whether LOL would be set. Failures are printed and make the script exit non-zero. The static code
levels and the control lines follow the stepped supply, because mdll_ctrl drives them from the
IP's own supply (see Supply response below for why that matters).

You can start from a loop bench's log instead of settling again (`--settled LOG`, `{corner}` in
the path), compare the model's first-cycle error from a blocks bench log (`--model LOG`), and add
the fixed-V_c run (`--hold`). A droop run takes about 30 to 45 minutes on a shared machine.

### Results

The runs below started from the settling run of the CI run of 0399a9b (`benches/droop.py
--settled`) on commit 322eb12, schematic, 2 ps step limit, 30 to 33 minutes each beside other
simulations. SLIP comes from the transistor ipd driven by each run's recorded REFD, DIV and supply
(`--replay`), because those runs did not save the core's SLIP line. The model column is the
model's first-cycle change for the 20 mV droop with the blocks bench figures of the CI run of
0399a9b (`model_droop_first_ps`), which still took K_s from the ring bench's 1.4 ns step. It lies
within 20 % of the transistors at every corner (by 9.0, 16.7 and 4.6 %). With the held droop's
K_s (0.364, 0.898 and −0.288 /V, below) the model gives +22.8, +56.6 and −18.0 ps, off the
transistors by 17.0, 14.3 and 6.3 %, and supply_pp_ps becomes 10.8, 26.5 and 7.7 ps.

| corner | step | DIV − REFD before (ps) | first-cycle change (ps) | largest after the step (ps) | within T/8 | SLIP cycles of 18 | LOL | model, first cycle (ps) |
|---|---|---|---|---|---|---|---|---|
| tt_25c | −20 mV | +5.6 | +19.5 | +25.1 | yes | 6 | set | +17.7 |
| tt_25c | +20 mV | +5.6 | −13.0 | −7.6 | yes | 0 | clear | |
| ss_125c | −20 mV | −0.5 | +49.5 | +49.0 | no | 14 | set | +57.8 |
| ss_125c | +20 mV | −0.5 | −43.5 | −44.0 | no | 6 | set | |
| ff_m40c | −20 mV | +11.8 | −19.2 | −7.4 | yes | 0 | clear | −20.0 |
| ff_m40c | +20 mV | +11.8 | +18.2 | +30.0 | no | 5 | set | |

The droop limit is met at ff_m40c for the droop and at tt_25c for the rise only. At ss_125c the
droop breaks injection: the first cycle ends 49 ps late, and the loop then settles into an
alternation of about +30 and −30 ps with injection on every other cycle, which does not relock
within the run. The rise at ss_125c stays injected but needs five cycles to come back within T/8.
At tt_25c the droop keeps every cycle within T/8, but the loop removes the error by only about 9 %
a cycle, so six cycles set SLIP. The ff_m40c runs start while DIV − REFD still moves (6.7, 13.5
and 10.0 ps in the cycles before the step, 6.8 ps at the end), as the loop bench's start does
there, and that adds about 5 ps to the rise's first cycle. These results are a missed limit
(Supply droop, first attempt).

### Supply response

The table gives K_s at each corner's N = 15 lock point. The ring bench steps the supply by 20 mV
for 1.4 ns with VCTRL on an ideal source. The droop bench's fixed-V_c run holds the pump (EN and
PRESET low) with the real filter holding VCTRL, turns injection off and drops the supply by 20 mV
for 30 REF cycles. Its K_s is read a REF cycle at a time from the ring's phase, less the part that
VCTRL's own drift in hold gives through K_f.

| K_s (1/V) | tt_25c | ss_125c | ff_m40c | run |
|---|---|---|---|---|
| ring bench, +20 mV, codes on the stepped supply | 0.28 | 0.90 | −0.32 | `ring`, CI run of 0399a9b |
| ring bench lock run, −20 mV, codes on the stepped supply | 0.36 | | | ring_tune.sp of that run, once |
| ring deck, −20 mV held 30 REF cycles, first cycle | 0.360 | 0.887 | −0.275 | `ring.supply_response`, d10ee28 |
| the same, largest of 30 cycles (the model's K_s) | 0.364 | 0.898 | −0.288 | the same run |
| ring bench lock run, −20 mV, codes on a fixed 0.7 V supply | 1.59 | | 1.20 | ring_tune.sp of that run, once |
| whole core, pump in hold, codes on a fixed supply, first cycle | 1.54 | 1.63 | 1.12 | `droop.py --only hold --codes stimulus` |
| the same, largest of 30 cycles | 1.66 | 1.84 | 1.24 | the same run |
| whole loop, first cycle of the −20 mV droop | 0.30 | 0.77 | −0.30 | `droop.py`, results above |

The blocks bench now runs the held droop on the ring deck at the N = 15 lock point beside the
lock and mux runs, and the model takes the largest per-cycle K_s from it (`ring_ks_per_v`). The
ring deck's runs above were made once each with `ring.supply_response` of d10ee28 at the CI run's
lock points, 9 to 12 minutes each beside other simulations (the tt_25c run before its tail segment
grew from 0.1 to 0.2 ns, which lies after the last window). The whole core's response is flat over 30 REF cycles once
VCTRL's drift is taken off, so the bias has no slow path. It comes from the ring and its bias, and its size depends on where the code
levels come from. Each band capacitor is switched by a one-fin NMOS whose gate is the code level,
so it follows the ring node only up to that level less a threshold. The code level's share of K_s
is about −1.2 /V in band 01010, and it grows with the number of units switched in, which is why
K_s falls from ss_125c (band 00101) to ff_m40c (band 10000). The other blocks add a fixed shift in
the first cycle only:

| shift for a 20 mV droop (ps) | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|
| REFD after its REF source (refpath) | +5.4 | +8.2 | +2.9 |
| DIV after its N3 edge (divider and selgen) | −0.3 | −0.5 | −0.5 |
| VCTRL drift with the pump in hold (mV a REF cycle) | −0.22 | −0.18 | −0.34 |

The REFD shift puts the first cycle's DIV − REFD a few picoseconds below T_ref·K_s·ΔV, and the
pump's hold drift is a separate open item of the pump (see the failures list). The fixed-V_c runs
were made on the working copy of 6d82627 with the droop bench (`benches/droop.py --only hold
--codes stimulus`, about 45 minutes a corner), and their figures were read again from the raw
files with the bench's committed measurement.

## Known limits

- In the clean-clone CI run of 0002a8c the loop bench locks at every corner, and the model's step
  response lies within 7.7 and 4.6 % of the transistor loop's at tt_25c and ss_125c but 20.1 %
  at ff_m40c, against 20 %, so the row is open. The same circuits and benches read 19.4 % there
  on a Xeon machine (clean-clone run of 440f029; see the failures page, CI: model_agreement at
  ff_m40c moves with the machine). At ff_m40c the transistors' first correction after the step
  is 3.40 ps against the model's 4.09 ps. Over that REF cycle VCTRL moves 0.317 mV on transistors
  against the model's 0.341 mV, and the transistors turn it into 10.7 ps/mV against 12.2 ps/mV in
  the next cycle. Neither cause is found yet (model agreement, attempt 1).
- DJ of the injected cycle is 1.08, 0.75 and 2.75 ps in the same run (1.11, 0.75 and 2.63 ps in
  that of 440f029), at mid TRIM and SDLY 10000. These are the loop bench's own codes, not those
  that the co-simulated calibration reaches. The ff_m40c counted cycles are not settled. In the
  run of 440f029 they read +1.38 and +1.11 ps while the unstepped twin goes on to settle at
  +2.43 ps, so the DJ there is not a settled figure. The whole
  transistor loop at ff_m40c settles and reads 2.62 ps (`make loop-full` on da95cce, see The loop
  bench and its CPU cost).
- A 20 mV supply droop or rise at N = 15 breaks injection at ss_125c and sets LOL at tt_25c and
  ff_m40c (`make droop`, see Supply droop). The largest per-cycle K_s of the held droop is 0.41,
  1.02 and −0.32 /V at tt_25c, ss_125c and ff_m40c, against 0.42 /V, and the band switches make it differ from
  band to band, so the bias alone cannot bring every band to 0.25 /V.
- At ss_125c, N = 15, band 00110 needs PDAC 15, the top code (g = 0.184), and at ff_m40c, N = 8,
  PDAC 0 is the lowest code that gives g within the window.
- SDLY's 31 steps do not hold EARLY's split at the N = 8 lock point at ff_m40c (about 11 ps
  beyond the range) and leave at most 0.5 ps at tt_25c, so the SDLY search would end at a rail
  and calibration at N = 8 would fail there. The N = 15 lock point lies inside at every corner
  (see Detector, mux and divider at the lock points, and ipd, attempt 2). A fix needs a change of
  the detector's ports.
- At N = 15 TRIM ends in CAL_FAIL with the ring's own edge about 20 ps late at mid TRIM, inside
  the 21 ps that the design allows: in the co-simulated cold start at tt_25c a mux FB path 19.2 ps
  behind its REF path fails and 17 ps locks (`benches/coldstart.py --mux-skew` on the model bench
  figures of da95cce, model). The cause is not yet known (trim_late_n15 on the open list). On the
  early side a lag of −22.8 ps (edge about 22 ps early) locks. There the bound is about T/8
  (26 ps), past which the edge after the first skip leaves SEL, and the logic bench's −36 ps ends
  in CAL_FAIL (TRIM search at the ends of its range, attempt 1).
- inj_mux's REF path is 5 to 13 ps faster than its FB path in the ring, against 2 ps, which
  spends up to 12.6 ps of TRIM's range at N = 8.
- The sampler's decision within about 1 ps of EARLY's split depends on its operating point before
  the edge (ipd, attempt 1).
- With the pump in hold VCTRL falls 0.18 to 0.34 mV a REF cycle, and TRIM takes its decisions in
  that state.
- Within a 1 ns supply ramp SEL reaches 160 to 176 mV at ff_m40c before it closes.
- With I_acq = 0.10·I_cp the acquisition loop's worst phase margin over corners is about 38°
  with the PFD's half-period delay, against 55°. The figure comes from a calculation, not a
  simulation (see Acquisition margin with I_acq following PDAC).
- The SLIP window grew to 33.6 ps at ss_125c with doubled wire loads (ipd bench on the earlier
  circuits, run once).
