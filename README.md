# moth-inject

moth-inject is a multiplying delay-locked loop (MDLL) that clocks one core of a many-core
accelerator at 2.5 to 4.6875 GHz from a 312.5 MHz reference. It is designed on the ASAP7
predictive kit for a 0.7 V ±5 % supply shared with the core, from -40 to 125 °C. Once every N ring
cycles a multiplexer in the ring replaces the ring's own edge with the clean reference edge. This
resets the phase error that supply noise builds up in the ring, while a slow frequency-tracking
loop keeps the ring centred on N times the reference.

```
 REFIN ──► refpath ──────────── REFP/REFN (clean edge) ─────────────┐
  312.5 MHz  │ copy of the DIV flip-flop + 6-bit DCDL (TRIM)         ▼
             └──► REFD ─► pfd ─UP/DN─► cp ─► lpf ─► VCTRL ─► bias ─► VBP/VBN ──┐
                           ▲       (PDAC, GCAL, ACQ)       VBPCP/VBNCP ─► cp   │
                           │ DIV                                               ▼
                      selgen ◄── divider (3 × 2/3, N = 8 + NSEL) ◄── ring phases
                           │ SEL/SELB (INJ_EN, SKIP, FORCE)                    │
   ┌───────────────────────▼───────────────────────────────────────────────────┘
   │ ring: inj_mux ─► stage 1 ─► stage 2 ─► stage 3 ─┐  pseudo-differential, crossover,
   │          ▲ FB (P/N swapped)                     │  32 switched-capacitor bands B4..B0
   │          └──────────────────────────────────────┘
   └─► clkbuf ─► CLKOUT ─► clock-tree root (kit BUFx24 and 30 fF)
 prescale: ring phase P2 counted for band search and gain calibration ─► Q3..Q0, CARRY
 ipd: mux output P0/N0 sampled at REFP + SDLY ─► EARLY; DIV against REFD ─► SLIP
 mdll_ctrl (SystemVerilog, REF domain): start-up, band search, pump gain, trim, lock, registers
```

## Results

Every figure is from a CI sign-off run (`make test` on a clean clone): a schematic simulation in
ngspice on the ASAP7 models with 0.15 fF on every local net, the behavioural model fed by the
block benches of the same run, or the control logic's own bench. Random jitter is an estimate.
Rows that are not met stay open in `signoff/pending`. The figures are from the CI run of commit
113700d, which printed every block, model and loop row at all three corners and ended in
SIGNOFF FAIL on one row that was not on the open list, random jitter at ff_m40c (see below).

| row | limit | tt_25c | ss_125c | ff_m40c | run |
|---|---|---|---|---|---|
| lowest frequency, slowest band (GHz) | ≤ 2.5 | 1.40 | 1.43 | 1.21 | `blocks`, ring bench |
| highest frequency, fastest band (GHz) | ≥ 4.6875 | 8.37 | 6.53 | 10.20 | `blocks`, ring bench |
| least band overlap (%) | ≥ 8 | 93.8 | 32.1 | 206.6 | `blocks`, ring bench |
| lock at N = 15 | 1 | 1 | 1 | 1 | `loop`, whole transistor loop |
| largest \|DIV − REFD\| over the judged cycles (ps) | ≤ 10 (lock test) | 0.50 | 5.02 | 5.01 | `loop`, whole transistor loop |
| DJ of the injected cycle, mid TRIM (ps) | ≤ 5 | 3.32 | 1.18 | **5.59** | `loop`, whole transistor loop |
| power at 4.6875 GHz (mW) | ≤ 8 | 0.61 | | | `loop`, whole transistor loop |
| tracking bandwidth, worst case (MHz) | 8 to 15 | 10.05 | 10.07 | **44.6** | `blocks`, model |
| supply jitter, 5 mV at 20 MHz (ps pk-pk) | ≤ 50 | 7.3 | 24.6 | 10.2 | `blocks`, model |
| random jitter, 10 kHz to 156 MHz (ps rms) | ≤ 4 | 1.80 | 1.14 | **4.10** | `blocks`, jitter bench (estimate) |
| logic bench failures | 0 | 0 | | | `logic`, around its REF-cycle plant |
| unknown outputs after reset | 0 | 0 | | | `logic`, Icarus reset test |
| mdll_ctrl routing violations | 0 | 0 | | | `flow`, routed layout |
| mdll_ctrl setup slack, slow / fast library, 5 % derate (ns) | ≥ 0 | 0.060 / 0.365 | | | `flow`, routed layout, extracted parasitics |
| mdll_ctrl hold slack, slow / fast library, 5 % derate (ns) | ≥ 0 | 0.064 / 0.019 | | | `flow`, routed layout, extracted parasitics |

The flow figures are from the CI run of ea77d58, which also printed every other figure of the
table unchanged. Figures in bold miss their row, and all three come from the loop gain at ff_m40c.
Even the pump DAC's lowest code (6.2 µA there) leaves g = 0.57 at N = 8 in the slowest bands and 0.31 at N = 15, where
calibration aims at 0.20, so the model's bandwidth is 44.6 MHz. The DAC must reach about three
times lower (six codes of 1.2), which the present range can afford, because ss_125c uses codes 5
to 8. The jitter bench of that run also locked its ring in band 11, the first band that reaches
4.6875 GHz, where K_f is 5.3 /V at 0.29 V, while band search settles on band 16 with K_f 3.6 /V at
0.33 V. Making the bench take the band that band search takes (band 16, at 0.323 V with K_f 3.85 /V)
failed, because the node-noise run at one of the twelve bias points then finds no operating point,
so the bench keeps band 11 and the row stays open.

The loop rows above come from the whole transistor loop, which that CI run ran at every corner
with a 2 ps step limit for 32 REF cycles, the lock test judging the last 16. It takes 59 to 80
minutes a corner, so the `loop` bench now runs the specification's two runs in its place: a
settling run with the transistor pump, filter, bias, PFD and reference path around the model
oscillator and divider fitted on the core, then ten REF cycles of the whole core on transistors
with a 20 ps REF step. The datasheet (The loop bench and its CPU cost) describes both runs and
gives their figures, and `make loop-full` keeps the whole loop. The whole loop picked the pump code nearest g = 0.20 from the
core's K_f and the pump bench's table (PDAC 3 at tt_25c, 7 at ss_125c, 0 at ff_m40c). DIV − REFD
settles to +0.2 ps at tt_25c, −4.2 ps at ss_125c and +5.0 ps at ff_m40c, the static offsets of
the pump and detector at those codes. At ff_m40c the lowest code still gives g = 0.26, and its
offset leaves 5.59 ps of DJ at mid TRIM. The control logic (mdll_ctrl) trims SDLY and TRIM around
its REF-cycle plant in its own bench, but the logic and the circuits are not simulated together
yet, so the transistor loop runs at mid TRIM. Cold start, spur, DJ over mismatch seeds and the
model's agreement with the transistors need the logic co-simulated in the model and are not
measured yet.

![tuning curves](doc/tuning_curves.png)
![lock transient](doc/lock_transient.png)

Both plots are drawn by `doc/plots.py`. The tuning curves come from `signoff sim` of the ring
bench at tt_25c on commit 2335922 (schematic), where solid curves are the ten tuned bands and
dashed ones follow the band code's period law. The lock transient comes from the tt_25c loop bench
of the CI run of dbaaf89 (schematic), whose circuits and figures at tt_25c equal those of 113700d.

## Running it

You need the machine's tools: `ngspice` (45, with the OSDI BSIM-CMG model of the kit), the ASAP7
kit under `$PDK_ROOT`, `openvaf` for the model's Verilog-A, Icarus Verilog, Verilator and Yosys
(with its built-in `read_slang`) for the logic, Python 3.11 and `signoff`, the project's sign-off
command. Python packages go into `.venv` on the first `make`.

Run the main job, the loop bench at the typical corner with its results (about 25 minutes):

```
make loop
```

Run the tests, the command that CI runs:

```
make test
```

`make test` runs the measurement tests, then `signoff run signoff/mdll.toml` whole, then prints
`signoff/pending`. The CI run of ea77d58 took 97 minutes on 8 cores, three times the 30-minute
aim: 81 minutes of benches and 16 of the two planted faults, most of those in the flow's rerun.
The sign-off of 113700d took 106 minutes. The whole transistor loop takes 74 to 80 minutes a corner at its 2 ps step limit, and the
block benches, at a lower priority beside it, took up to 106 minutes at ff_m40c, most of it in the
ring bench's 32 bands (83 minutes) and the prescaler bench (64 minutes). Other simulations
shared the machine for the first 40 minutes of that run. The range rows now come from their own
bench, `ring`, which tunes ten bands and takes the other 22 from the band code's period law (see
the datasheet). On a machine busy with other simulations, `signoff sim` of it took 6.6 minutes at
tt_25c and 5.4 at ss_125c (commit 2335922) and 10.2 at ff_m40c (commit 0717d37, the same bench),
against 40 to 61 minutes for the 32-band sweep in CI. The blocks bench still runs the same ring measurement for
the model's band table. The ring bench's planted fault (`tests/faults/ring_msb_units.patch`)
builds band bit B4 of the ring stages from 32 units. In `signoff sim` at ss_125c on commit 0717d37
with the patch, it opened a gap of 4.4 % between bands 01111 and 10000 (band_overlap −4.41 %)
while the period law still held, in 5.2 minutes.

The last line of the sign-off is its verdict. Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means
that everything that failed is on the open list in `signoff/pending`, and `SIGNOFF FAIL` stops CI.

Other targets:

| target | what it runs |
|---|---|
| `make ring CORNER=ss_125c` | the ring tuning bench alone at one corner (the range rows) |
| `make blocks CORNER=ss_125c` | every block bench at one corner |
| `make loop-full CORNER=tt_25c` | the whole transistor loop at a 2 ps step limit, 32 REF cycles (about an hour a corner) |
| `make step-check` | the whole loop at 1 ps and 2 ps side by side, compared cycle by cycle (about an hour) |
| `make startup` | the start-up bench (latched ring, bias ramp, FORCE) at every corner |
| `make pump-offset CORNER=tt_25c` | the PFD and pump at lock: net charge a REF cycle and the static offset at PDAC 0, 3, 7 and 15 |
| `make logic` | lint, synthesis, the reset test and the self-checking bench of mdll_ctrl |
| `make flow` | mdll_ctrl through the stock OpenROAD flow, its slack at both libraries, and its routed netlist in Icarus (about 20 minutes) |
| `make logic-sweep` | 144 cold starts of the logic around its plant (N = 8 to 15, three tuning gains) |
| `make model CORNER=ss_125c` | the behavioural model on the last sign-off run's block figures |
| `make plots` | the plots in `doc/` from the last runs |

## Documents

- [Datasheet](doc/datasheet.md): ports, operation, every figure with the run that made it.
- [Design review](doc/design_review.rst): faults found in the plan and what covers each.
- [Design failures](doc/failures.md): each failed attempt with its cause and fix.
- [Logic layout flow](doc/flow.md): mdll_ctrl through OpenROAD, its constraints, slack and layout.
