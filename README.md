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

Every figure is a schematic simulation in ngspice on the ASAP7 models with 0.15 fF on every local
net, the behavioural model fed by block benches of the same run, or the control logic's own bench.
Random jitter is an estimate. Figures in bold miss their row, and every such row is open in
`signoff/pending` with its reason. The ring figures come from a clean-clone run of `.ci/run` on
commit ef98dac, which was stopped after its rows (so no fault ran)
because two benches failed in it: the blocks bench at tt_25c and ss_125c, where the detector's
SDLY sweep ran past its 10-minute cap, and the loop bench at ff_m40c, which took a DIV crossing at
power-up for the first divided edge. Both are mended in the commits after it, and no clean-clone
run of those has completed yet. The loop figures come from `benches/run.py loop CORNER` on commit
2253269, and the model rows from the runs named in the last column.

| row | limit | tt_25c | ss_125c | ff_m40c | run |
|---|---|---|---|---|---|
| lowest frequency, slowest band (GHz) | ≤ 2.5 | 1.40 | 1.43 | 1.20 | `ring`, ef98dac |
| highest frequency, fastest band (GHz) | ≥ 4.6875 | 8.37 | 6.51 | 10.19 | `ring`, ef98dac |
| least band overlap (%) | ≥ 8 | 93.8 | 31.6 | 206.3 | `ring`, ef98dac |
| lock at N = 15 | 1 | 1 | 1 | 1 | `loop`, transistor run |
| DJ of the injected cycle, mid TRIM (ps) | ≤ 5 | **8.01** | 4.44 | **12.0** | `loop`, transistor run, 2253269 |
| power at 4.6875 GHz (mW) | ≤ 8 | 0.60 | | | `loop`, transistor run, 2253269 |
| model against transistors, 20 ps REF step (%) | ≤ 20 | 6.3 | 15.2 | 15.2 | `loop`, transistor run and twin against model, 2253269 |
| tracking bandwidth, worst case (MHz) | 8 to 15 | 10.05 | 10.81 | **44.6** | `blocks`, model (tt and ff: CI run of 113700d; ss: `signoff sim` of 68b7f1a) |
| supply jitter, 5 mV at 20 MHz (ps pk-pk) | ≤ 50 | 7.3 | 26.6 | 10.2 | `blocks`, model (as above) |
| random jitter, 10 kHz to 156 MHz (ps rms) | ≤ 4 | 1.80 | 1.14 | **4.10** | `blocks`, noise budget, estimate (as above) |
| logic bench failures | 0 | 0 | | | `logic`, CI run of ea77d58 |
| unknown outputs after reset | 0 | 0 | | | `logic`, CI run of ea77d58 |
| mdll_ctrl routing violations | 0 | 0 | | | `flow`, routed layout, CI run of ea77d58 |
| mdll_ctrl setup slack, slow / fast library, 5 % derate (ns) | ≥ 0 | 0.060 / 0.365 | | | `flow`, extracted parasitics, CI run of ea77d58 |
| mdll_ctrl hold slack, slow / fast library, 5 % derate (ns) | ≥ 0 | 0.064 / 0.019 | | | `flow`, extracted parasitics, CI run of ea77d58 |

The lock, DJ and power rows come from the specification's two-run form of the loop bench: a
settling run with the pump, filter, bias, detector and reference path on transistors around a
Verilog-A oscillator and divider fitted to the core, then ten REF cycles of the whole loop on
transistors, started from the settled VCTRL and carrying a 20 ps REF step. The loop's step
response is the run less an unstepped twin of it. The lock, DJ, power and step rows come from
`benches/run.py loop CORNER` on commit 2253269. At tt_25c the ten cycles start in lock, while at
ss_125c and ff_m40c the core locks at a higher VCTRL than the settling run's fitted model, so
their counted cycles still move and the step row stays open (see the datasheet, The loop bench
and its CPU cost). The whole transistor loop
(`make loop-full`) locks at every corner with DJ of 3.32, 1.18 and 5.59 ps at mid TRIM; the
datasheet gives its figures.

![tuning curves](doc/tuning_curves.png)
![lock transient](doc/lock_transient.png)

Both plots are drawn by `doc/plots.py`. The tuning curves come from `signoff sim` of the ring
bench at tt_25c on commit 2335922 (schematic), where solid curves are the ten tuned bands and
dashed ones follow the band code's period law. The lock transient comes from the whole
transistor loop at tt_25c in the CI run of dbaaf89 (schematic), whose circuits and figures at
tt_25c equal those of `make loop-full` on this revision.

## Running it

You need the machine's tools: `ngspice` (45, with the OSDI BSIM-CMG model of the kit), the ASAP7
kit under `$PDK_ROOT`, `openvaf` for the model's Verilog-A, Icarus Verilog, Verilator and Yosys
(with its built-in `read_slang`) for the logic, the stock OpenROAD flow under `$FLOW_HOME`,
Python 3.11 and `signoff`, the project's sign-off command. Python packages, pinned in
requirements.txt, go into `.venv` on the first `make`.

Run the main job, the loop bench at the typical corner (fitting pass, settling run and the ten
transistor cycles, about 25 minutes):

```
make loop
```

Run the tests, the command that CI runs:

```
make test
```

`make test` runs the measurement tests, then `signoff run signoff/mdll.toml` whole, then prints
`signoff/pending`. The last line of the sign-off is its verdict. Only `SIGNOFF PASS` means signed
off. `SIGNOFF OPEN` means that everything that failed is on the open list in `signoff/pending`,
and `SIGNOFF FAIL` stops CI.

CI aims at 30 minutes and must stay within 60 with every fault. The table gives each bench's
wall minutes a corner in the stopped clean-clone run of ef98dac on 8 cores, where signoff ran
eight bench jobs at once in the order of signoff/mdll.toml and the block benches still ran at a
lower priority. The ff_m40c loop waited about ten minutes for a free job.

| bench | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|
| `ring` | 11.6 | 9.6 | 15.5 |
| `loop` | 31.4 | 31.2 | failed after about 26 |
| `blocks` | failed after about 50 | failed after about 50 | stopped |

That run's rows took over 50 minutes before any fault, so CI as it stands misses the 60-minute
aim. The faults were not reached in it. The ring fault (`ring_msb_units`, bit B4 of the ring
stages built from 32 units) was run alone at ss_125c with `signoff sim` on commit 0717d37, where
it opened a gap between bands 01111 and 10000 (band_overlap −4.41 %) in 5.2 minutes. The whole
transistor loop (`make loop-full`) takes 63 to 69 minutes a corner.

Other targets:

| target | what it runs |
|---|---|
| `make ring CORNER=ss_125c` | the ring tuning bench alone at one corner (the range rows) |
| `make blocks CORNER=ss_125c` | the block figures that the model reads at one corner, then the model and the noise budget |
| `make block-sweeps CORNER=ss_125c` | the block sweeps that feed no row at one corner: detector, select generator, delay line, divider, pump and prescaler (each also alone, for example `make ipd`) |
| `make loop-full CORNER=tt_25c` | the whole transistor loop at a 2 ps step limit, 32 REF cycles (about an hour a corner) |
| `make step-check` | the whole loop at 1 ps and 2 ps side by side, compared cycle by cycle (about an hour) |
| `make startup` | the start-up bench (latched ring, bias ramp) with FORCE held N + 2 REF cycles, at every corner (about 15 minutes a corner) |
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
