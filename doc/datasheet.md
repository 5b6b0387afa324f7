# moth-inject datasheet

moth-inject multiplies a 312.5 MHz reference by N = 8 to 15 in a four-stage ring oscillator.
Once every reference cycle a multiplexer inside the ring passes the reference edge in place of
the ring's own edge, so the ring's phase error is reset every N cycles. A frequency-tracking loop
(PFD, charge pump and a passive filter) holds the ring at N times the reference, so the edge that
is replaced and the reference edge coincide. What is left between them after trim is the
deterministic jitter (DJ) of the injected cycle.

This is a pre-layout design on the ASAP7 predictive kit. Every figure below comes from a
schematic simulation in ngspice (BSIM-CMG, wire loads of 0.15 fF on every local net, kit cells
with their extracted parasitics as stimuli and loads) unless it says model. No figure comes from
an extracted layout, because no block is drawn yet. Random jitter and phase noise are not given
yet, because the noise budget is not built.

## Operation

The ring has four pseudo-differential current-starved stages closed with a crossover. Stage 0 is
the injection multiplexer. Each stage carries five binary-weighted switched capacitors on both
outputs, which give 32 bands (code 00000 is the fastest). Within a band, VCTRL sets the ring's
current through the bias block, whose V-to-I is a resistor (R_G) in series with a source
follower. The same bias mirrors a quarter of its summed current into the pump's unit devices, so
the pump current follows the ring current.

The divider is a chain of three 2/3 cells clocked by the ring pair P2/N2. The first cell uses an
improved TSPC flip-flop (pseudo-NMOS first stage, N-precharged middle stage, a parallel device
against charge sharing). selgen retimes the divider's output with the ring phases. SEL is open
for half a ring period, while N1 is high, which centres it on the replaced FB edge (N3 rising).
DIV is a flip-flop clocked by that FB edge. REFD passes a replica flip-flop and a 6-bit delay
line (TRIM), and the PFD compares DIV with REFD.

In tracking mode R1 is shorted and the loop is of first order. Its bandwidth is
ω_c = K_f·I_cp/C_t, with K_f = (1/f)·df/dVCTRL, I_cp about 20 µA and C_t = C1 + C2 = 275 fF.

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
| INJ_EN | in | injection on; SEL stays low while it is 0 |
| ACQ | in | acquisition mode: R1 in the filter, I_acq in the pump |
| PRESET | in | holds VCTRL at VPRE, pump off |
| CP_EN | in | pump on |
| BIAS_EN | in | bias on; at 0 the ring and pump stop |
| CHOP | in | swaps the EARLY sampler's inputs |
| CLKOUT | out | clock to the clock-tree root (kit BUFx24) |
| EARLY | out | 1 when the REF edge reaches the mux before the FB edge (already de-chopped) |
| SLIP | out | 1 when DIV and REFD are more than W apart |

The control window of VCTRL is 0.20 to 0.45 V at every corner.

## Blocks

| block | devices | what it is |
|---|---|---|
| ring_stage | 26 | starved lvt inverter pair, cross-coupled pair, 5-bit switched capacitors |
| inj_mux | 38 | the same stage with a clocked-inverter 2:1 input |
| bias | 29 | IREF share plus V-to-I (R_G = 10 kΩ), mirrors to VBN, VBP and the pump units |
| cp | 66 | current-steering pump, replica amplifier, I_acq, PRESET switch |
| lpf | 4 | C2 = 25 fF parallel with R1 = 150 kΩ and C1 = 250 fF, R1 bypass switch |
| pfd | 32 | two dynamic resettable flip-flops, reset through five gate delays |
| tspc23 | 41 | first 2/3 cell, improved TSPC flip-flops |
| div23 | 52 | 2/3 cells two and three, static flip-flops |
| selgen | 80 | ARM, SEL/SELB and DIV flip-flops, ring-phase load balance |
| refpath | 76 | input buffer, REFP/REFN, replica flip-flop, 6-bit varactor delay line |
| ipd | 45 | dummy mux inputs, chopped StrongARM (EARLY), two-sided window (SLIP) |
| clkbuf | 4 | two inverters into the kit BUFx24 |

Device counts are the lines of each subcircuit file, with the ipd's own small subcircuits counted
once.

## Results

The rows of the specification at each corner. Ring figures are from the `blocks` bench of the
CI sign-off run, and lock, DJ and power from the `loop` bench of the same run, the whole
transistor loop at a 2 ps step limit.

| row | limit | tt_25c | ss_125c | ff_m40c | run |
|---|---|---|---|---|---|
| lowest frequency, slowest band (GHz) | ≤ 2.5 | 1.54 | 1.60 | 1.18 | `blocks`, ring bench |
| highest frequency, fastest band (GHz) | ≥ 4.6875 | 5.95 | 4.71 | 7.04 | `blocks`, ring bench |
| least band overlap (%) | ≥ 8 | 81.9 | 26.3 | 205 | `blocks`, ring bench |
| lock at N = 15 | 1 | 1 | 0 | 0 | `loop`, whole transistor loop |
| largest \|DIV − REFD\| over the judged cycles (ps), lock test ≤ 10 | | 2.31 | 100.5 | 2.11 | `loop`, whole transistor loop |
| largest cycle-to-cycle change of DIV − REFD (ps), lock test ≤ 1 | | 0.002 | 0.44 | 1.07 | `loop`, whole transistor loop |
| DJ of the injected cycle, mid TRIM (ps) | ≤ 5 | 22.7 | 125.0 | 16.9 | `loop`, whole transistor loop |
| power at 4.6875 GHz (mW) | ≤ 8 | 0.45 | | | `loop`, whole transistor loop |

Block figures, from each block's bench (schematic, wire loads ×1):

| figure | tt_25c | ss_125c | ff_m40c | bench |
|---|---|---|---|---|
| K_f at the lock point (1/V) | 2.13 | 0.40 | 3.95 | ring |
| K_s at the lock point (1/V), budget 0.6 | 0.10 | 1.26 | −0.83 | ring |
| ring power (mW) | 0.092 | 0.070 | 0.126 | ring |
| pump up/down mismatch over the window (%) | 0.27 | 1.43 | 0.06 | cp |
| I_cp up at 0.325 V (µA) | 19.6 | 19.2 | 20.0 | cp |
| divider toggles right up to (GHz) | ≥ 11.25 | ≥ 11.25 | ≥ 11.25 | divider |
| SEL clearance at N = 15 (ps), target T/4 − 10 ps = 43.3 | 46.0 | 40.8 | 48.9 | selgen |
| DIV flip-flop delay (ps) | 28.2 | 37.6 | 21.8 | selgen |
| DCDL step, least to largest (ps) | 1.17 to 1.20 | 1.34 to 1.39 | 1.08 to 1.11 | refpath |
| DCDL range about mid code (ps) | −38.1, +36.6 | −44.0, +42.1 | −35.2, +33.8 | refpath |
| PFD reset pulse at zero error (ps) | 28.2 | 37.0 | 22.6 | pfd |
| SLIP window W (ps), 12 to 26 | 17.5 | 23.8 | 13.3 | ipd |
| EARLY trip point, chopped (ps) | −0.36 | −0.63 | −0.38 | ipd |

The SEL clearance at ss_125c misses its target by 2.5 ps measured single-ended. Measured between
the crossings of SEL − SELB and N3 − P3, which the multiplexer switches on, it is 46.6 ps.

## The transistor loop and its CPU cost

The whole loop on transistors at N = 15 holds 665 devices (597 in the IP, 56 in the BUFx24
clock-tree root and 12 in the stimuli). CI runs it whole at every corner, in the bench `loop`:

1. The ring bench finds the band nearest 4.6875 GHz at VCTRL = 0.325 V.
2. The core's own ring is tuned at three VCTRL levels, and the preset that gives 4.6875 GHz is
   taken from a quadratic fit.
3. A free run with injection and pump off finds the FB edges that will be replaced, and a
   rehearsal of the REF edges up to the first injection sets the REF delay for a 10 ps phase error.
4. The loop is closed at mid TRIM for 24 REF cycles, and the lock test judges the last 16.

Nearly all of ngspice's time goes into evaluating the BSIM-CMG devices (about 28 ms a time step,
85 % of it device evaluation), and the step limit sets the number of steps. A 1 ps limit costs
about 100 s of CPU a REF cycle, so the CI run uses a 2 ps limit. The table holds the three runs
made at tt_25c to choose it (`benches/loop.py tt_25c` with its step limit set to each value).
Seven simulations shared the eight cores, so CPU seconds are higher than on an idle machine.
Every figure is from the schematic.

| step limit | locked | settled DIV − REFD (ps) | largest difference from the 1 ps run (ps) | DJ (ps) | power (mW) | time steps | CPU (s) | REF cycles |
|---|---|---|---|---|---|---|---|---|
| 1 ps | 1 | −2.47 | | 22.86 | 0.449 | 121,471 | 3,828 | 37.8 |
| 2 ps | 1 | −2.31 | 0.21 (cycle 4) | 22.71 | 0.450 | 61,146 | 2,252 | 37.8 |
| 3 ps | 1 | −2.38, still moving 0.02 ps a cycle | 0.19 (cycle 6) | 23.06 | 0.450 | 40,768 | 1,637 | 37.8 |

Both coarser limits stay within 0.3 ps of the 1 ps run over the 24 cycles. The 3 ps run never
settles, though. Its error creeps from −2.83 to −2.38 ps while the 1 ps and 2 ps runs are flat
from the eighth cycle on, so a longer run would leave the 0.3 ps band. CI therefore uses 2 ps.

`make step-check` repeats the 1 ps and 2 ps runs side by side and fails when DIV − REFD differs by
more than 0.3 ps in any cycle. The table above comes from the three separate runs, and the target
itself has not been run yet.

## Start-up

At power-up the ring can settle with both outputs of every stage equal, alternating low and high
round the ring. The ring bench (`make startup`) shows that this state holds at every corner with
SEL low, even after a small current kick on one node. Holding SEL high for 0.3 ns with REFP low
and REFN high, then releasing it, starts the ring at every corner. The sequencer must therefore
open the mux once in its BIAS state. That force input and the sequencer are not built yet. The
loop benches start the ring from a kick on P0 and N0.

## Known limits

- DJ at mid TRIM is far above 5 ps (22.7 ps at tt_25c, `loop` bench). The trim logic is to take it out.
- The whole transistor loop does not lock at ss_125c or ff_m40c (`loop` bench, CI run). At
  ss_125c VCTRL runs out of the window to 0.66 V. At ff_m40c DIV − REFD alternates by 1.07 ps
  from cycle to cycle, just over the lock test's 1 ps.
- K_f at the lock point spreads from 0.40 /V (ss_125c, band 00000 at 0.44 V) to 3.95 /V
  (ff_m40c) in the ring bench, so the tracking bandwidth moves well outside 8 to 15 MHz. The
  pump DAC is not built.
- At ss_125c the fastest band reaches 4.71 GHz at the top of the control window, 0.5 % above
  4.6875 GHz, so the lock point sits at 0.44 V.
- K_s misses its 0.6 /V budget at ss_125c (1.26 /V) and ff_m40c (−0.83 /V) (ring bench, CI run).
- The ring draws about 0.1 mW, far below its 2 mW share, so its random jitter must be checked
  once the noise budget exists.
- The SLIP window grows to 33.6 ps at ss_125c with doubled wire loads (ipd bench, run once).
- The replica flip-flop in refpath is not a copy of selgen's static DIV flip-flop.
