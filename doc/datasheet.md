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
C_t = C1 + C2 = 275 fF. PDAC[3:0] sets I_cp in ×1.2 steps over ×15 (4 to 60 µA at tt_25c), and
the calibration keeps the code nearest g = 0.20, an 11.1 MHz closed-loop bandwidth. In
acquisition mode (ACQ = 1) R1 is in and the pump runs at I_acq = 0.10·I_cp.

A prescaler counts a ring phase (P2) while CNT_EN is high, started and stopped on ring edges, so
the logic can count ring cycles against REF cycles. EARLY samples the mux's output (P0/N0) at
REFP delayed by SDLY, and SLIP flags DIV and REFD more than a window W apart.

## Calibration and lock

mdll_ctrl runs in the REF domain and steps through these states after reset. Cycle counts are
from the logic bench at N = 15 with its REF-cycle plant at the tt_25c tuning.

| state | what happens | REF cycles |
|---|---|---|
| BIAS | bias on, VCTRL preset | 32 |
| FORCE | SEL held open for N + 2 cycles, which starts a latched ring | 17 |
| BAND | successive approximation on 8-cycle counts, then the band found and its neighbours counted over 16 cycles, the nearest kept | 114 |
| GAIN | one REF period of GCALDN, then two of GCALUP, counted over 32 cycles each; PDAC nearest g = 0.20 | 75 |
| ACQ | type-II PLL (R1 in, I_acq) until SLIP stays clear for 32 cycles; times out after 256 | 65 |
| INJECT | injection on and R1 shorted at a SEL boundary | 2 |
| SDLY | SDLY searched with injection every cycle, 16 decisions a step | 85 |
| TRIM | TRIM searched on the skipped cycles (SKIP on), 10 cycles of settling, then VCTRL held while 8 (first three steps) or 24 (last three) decisions are taken | 252 |
| LOCK | SLIP clear for the lock count | 32 |
| total | | 676 (2.16 µs) |

Where the first GAIN reading is far from the target, or the lock point lies more than one VCTRL
step from the preset, a second GAIN pass runs after ACQ about the lock point with 64-cycle counts.
This costs up to 889 cycles (2.84 µs) in the logic bench's sweep of N = 8 to 15 at K_f of 0.40
and 3.95 /V. SLIP in 4 of 16 cycles sets LOL (sticky), and CTRL.relock starts again from BAND. A
band search that ends short of the target on band 0 or 31, or an acquisition that times out twice,
sets CAL_FAIL. Every path that turns injection off sets ACQ on the same REF edge, so the loop
never runs as a second-order loop with R1 shorted.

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
| EARLY | out | 1 when REFP delayed by SDLY reaches the sampler before the stage-0 edge |
| SLIP | out | 1 when DIV and REFD are more than W apart |
| Q3..Q0, CARRY | out | prescaler count; CARRY rises once every 16 counts |

The control window of VCTRL is 0.20 to 0.45 V at every corner. The prescaler's clear input is
tied off in the core, because the logic takes each count as the difference of two readings.

## Registers of mdll_ctrl

| addr | register | fields |
|---|---|---|
| 0 | CTRL | bit 0 start (resets to 1, so a cold start begins by itself), bit 1 manual, bit 2 relock, bit 3 inj_force_off |
| 1 | NDIV | NSEL[2:0], N = 8 + NSEL (resets to 7, N = 15) |
| 2 | BAND | band in use (read), override (write, used in manual mode) |
| 3 | TRIM | trim code in use (read), override (write, used in manual mode) |
| 4 | STATUS | bit 0 locked, bit 1 lol (write 1 to clear), bit 2 cal_fail, bit 3 cal_done, bits 7:4 state |
| 5 | LOCKCFG | bits 7:4 lock count, 4·(field + 1) REF cycles (resets to 7, 32 cycles); bits 3:0 slip limit in 16 cycles (resets to 4) |
| 6 | PDAC | pump code in use (read), override (write, used in manual mode; resets to 6) |
| 7 | SDLY | sampler delay code in use (read only) |

Unmapped addresses read 0 and ignore writes, and read-only fields ignore writes. A write to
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
| selgen | 144 | ARM, SKIP, held-force, armed and DIV flip-flops, switched SEL/SELB rails, phase-load balance |
| refpath | 116 | input buffer, REFP/REFN, copy of the DIV flip-flop, 6-bit varactor delay line |
| ipd | 84 + 18 cells | ring-stage input copies, 5-bit sampler delay, StrongARM (EARLY), two-sided window (SLIP) |
| clkbuf | 4 | two inverters into the kit BUFx24 |

## Results

RESULTS

## Random jitter by source

NOISE

![phase noise by source](phase_noise.png)

## The transistor loop and its CPU cost

CPUCOST

## Start-up

At power-up the ring can settle with both outputs of every stage equal, alternating low and high
round the ring, and then it gives selgen no edge. FORCE opens SEL directly, so stage 0 follows
REF and the ring leaves that state, and only FORCE's release is retimed by the ring. The selgen
bench shows FORCE opening SEL against a held latched ring at every corner (38 to 68 ps), and the
start-up bench (`make startup`) shows the ring running after the release at every corner with the
bias ramping and selgen in the loop. The start-up bench does not yet hold the latched state until
FORCE, though: the ring leaves it by itself at tt_25c, and a short SEL pulse at power-up opens the
mux at ss_125c. The loop benches start the ring from a kick on P0 and N0, with selgen's flip-flops
started disarmed.

## Known limits

KNOWN
