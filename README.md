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
Random jitter is an estimate. The figures come from the clean-clone run of `.ci/run` on commit
0002a8c on an AMD EPYC machine, and that of c7abdc5 printed the same. Figures in bold miss their
row, and every such row is open in `signoff/pending` with its reason. A cell reading "none"
printed no figure.

| row | limit | tt_25c | ss_125c | ff_m40c | bench and run |
|---|---|---|---|---|---|
| lowest frequency, slowest band (GHz) | ≤ 2.5 | 1.38 | 1.42 | 1.18 | `ring`, schematic |
| highest frequency, fastest band (GHz) | ≥ 4.6875 | 8.19 | 6.37 | 9.96 | `ring`, schematic |
| least band overlap (%) | ≥ 8 | 94.9 | 32.0 | 205.7 | `ring`, schematic |
| lock at N = 15 (every cycle counted, twin within W, sign on the run less its twin) | 1 | 1 | 1 | 1 | `loop`, transistor run and twin |
| DJ of the injected cycle, bench TRIM and SDLY (ps) | ≤ 5 | 1.08 | 0.75 | 2.75 | `loop`, transistor run |
| power at 4.6875 GHz (mW) | ≤ 8 | 0.62 |  |  | `loop`, transistor run |
| model against transistors, 20 ps REF step (%) | ≤ 20 | 7.7 | 4.6 | **20.1** | `loop`, transistor run and twin against the model |
| tracking bandwidth, worst case (MHz) | 8 to 15 | 10.21 | 10.25 | 13.66 | `model`, model |
| cold start, worse of N = 8 and 15 (µs) | ≤ 3 | 1.96 | 2.28 | none | `model`, model with mdll_ctrl co-simulated |
| supply jitter, 5 mV at 20 MHz (ps pk-pk) | ≤ 50 | 12.2 | 30.1 | 9.5 | `blocks`, model from the held droop's largest per-cycle K_s |
| random jitter, 10 kHz to 156 MHz, worse of N = 8 and 15 (ps rms) | ≤ 4 | 1.57 | 1.27 | 3.00 | `blocks`, noise budget at the model's calibrated points, estimate |
| logic bench failures (listed misses apart) | 0 | 0 | | | `logic`, commit 8b02a6d |
| unknown outputs after reset | 0 | 0 | | | `logic`, commit 8b02a6d |
| mdll_ctrl routing violations | 0 | 0 | | | `flow` on b2687e9, routed layout |
| mdll_ctrl setup slack, slow / fast library, 5 % derate (ns) | ≥ 0 | 0.107 / 0.386 | | | `flow` on b2687e9, extracted parasitics |
| mdll_ctrl hold slack, slow / fast library, 5 % derate (ns) | ≥ 0 | 0.064 / 0.018 | | | `flow` on b2687e9, extracted parasitics |

The model's agreement at ff_m40c has no margin, and the machine decides which side of 20 % it
falls. The clean-clone run of 440f029, with the same circuits and benches on a Xeon machine, read
19.4 % there (and DJ 1.11 and 2.63 ps at tt_25c and ff_m40c, bandwidth 10.21 and 13.67 MHz at
ss_125c and ff_m40c), because the long transients of the loop and model benches move by a few
tenths of a percent from machine to machine. The row is open in `signoff/pending`. On a machine
that reads it below 20 %, nothing fails under that open row, and the sign-off fails on the row.

The mismatch and spur rows print no figure yet, because the model's trim and mismatch seeds are
not built. The cold start at ff_m40c prints none, because the co-simulated logic ends in CAL_FAIL
at N = 8 there (EARLY's N = 8 split lies beyond SDLY's range). Both are open in `signoff/pending`.

The lock, DJ, power and step rows come from the specification's two-run form of the loop bench: a
settling run with the pump, filter, bias, detector and reference path on transistors around a
Verilog-A oscillator and divider fitted to the core, then ten REF cycles of the whole loop on
transistors, started at the core's own lock point and carrying a 20 ps REF step. The loop's step
response is the run less an unstepped twin of it, because the pump's own start transient lasts
two to five REF cycles. Lock needs exactly N CLKOUT edges in each of the ten cycles, every cycle
of the twin within SLIP's window of the settled target, no half period under 0.4 of the ring
period, and a first correction of the right sign. DJ is taken at the bench's TRIM and SDLY codes,
not at the codes that the co-simulated calibration reaches, so that part stays open. At ff_m40c
the counted cycles are not settled. In the run of 440f029 they read +1.38 and +1.11 ps while the
unstepped twin goes on to settle at +2.43 ps (loop_start_lock in `signoff/pending`), so the DJ
there is not a settled figure.
On the present circuits the whole transistor loop at ff_m40c (`make loop-full`, 32 REF cycles,
commit da95cce, schematic) settles DIV − REFD to +1.43 ps and reads 2.62 ps of DJ at mid TRIM
over its last 16 cycles. On the circuits before the pump's repair the whole loop locked at every
corner at N = 15 (DJ 3.32, 1.18 and 5.59 ps at mid TRIM), and at N = 8 it locked at tt_25c (commit
f18a188, DJ 2.65 ps) and ff_m40c (commit db4eb8c, DJ 4.79 ps). The datasheet gives its figures.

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
transistor cycles, about 10 minutes on a quiet machine):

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

CI aims at 30 minutes and must stay within 60 with every fault. It does not yet: the clean-clone
run of c7abdc5 on an 8-core AMD EPYC machine with an empty HOME took 100 minutes (6,020 s wall,
734 CPU minutes), 4,492 s for the sign-off's rows and then 1,472 s for the four faults run
together, each caught. It ended SIGNOFF OPEN. On the Xeon machine the clean-clone run of 596d1fa
took 67 minutes (4,019 s wall, 491 CPU minutes). signoff runs up to twelve bench runs at once, so
the machine is loaded well beyond its eight cores for most of the run (a load of 14 to 30 when
read). The model bench of 868cc8d, before the detector and the cold start joined it, took 3.5
minutes a corner alone (`signoff sim`). The table gives each bench's wall minutes a corner in the
run of c7abdc5, from its run folder's start and end.

| bench | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|
| `ring` | 15.1 | 12.4 | 19.8 |
| `model` | 26.2 | 20.6 | 25.4 |
| `blocks` | 48.2 | 44.6 | 54.2 |
| `checks` | 36.8 | 15.9 | 16.3 |
| `loop` | 57.5 | 56.6 | 59.2 |

| fault | row that catches it |
|---|---|
| `logic_force_off_acq` | logic_bench |
| `flow_hold_margin_sign` | flow_hold_fast |
| `ring_msb_units` | band_overlap |
| `filter_c1_decade` | loop_bandwidth (the model bench alone; 156.25 MHz at ff_m40c on the patched copy, `signoff sim` of the model bench on 868cc8d) |

Each bench's cap in signoff/mdll.toml guards against a hung run and stays well above these
minutes. The whole transistor loop (`make loop-full`) takes 63 to 69 minutes a corner and runs
outside CI.

Other targets:

| target | what it runs |
|---|---|
| `make ring CORNER=ss_125c` | the ring tuning bench alone at one corner (the range rows) |
| `make model CORNER=ss_125c` | the model bench at one corner: the blocks that the model reads at both lock points, the model's bandwidth and the cold start with mdll_ctrl co-simulated |
| `make blocks CORNER=ss_125c` | the same blocks with the ring's held droop, then the model's supply runs and the noise budget |
| `make checks CORNER=ss_125c` | the detector, start-up, prescaler and select control benches at one corner, whose pass figures are rows of `signoff/mdll.toml` |
| `make block-sweeps CORNER=ss_125c` | the longer block sweeps at one corner: detector at the lock bands and their neighbours, select generator, the delay line's 64 codes, the divider's speed sweep on ring-stage edges up to 1.5 × the ring bench's fmax, the pump's pulse and match runs and the prescaler (each also alone, for example `make ipd`); `make ipd` and `make divider` read the same corner's ring run, so run `make ring` first |
| `make loop-full CORNER=tt_25c N=8` | the whole transistor loop at a 2 ps step limit, 32 REF cycles, at N = 15 unless N is given (about an hour a corner) |
| `make droop` | the locked transistor loop with the detector through +20 and −20 mV supply steps at N = 15 at every corner, each cycle's DIV − REFD and SLIP, the fixed-VCTRL supply response, and the model's first-cycle error against it (about two hours) |
| `make step-check` | the whole loop at 1 ps and 2 ps side by side, compared cycle by cycle (about an hour) |
| `make startup` | the start-up bench (power-up with REF static in bands 11111 and 00000, then the latched ring with the bias ramping) with FORCE held N + 2 REF cycles, at every corner (about 15 minutes a corner) |
| `make pump-offset CORNER=tt_25c` | the PFD and pump at lock: net charge a REF cycle and the static offset at PDAC 0, 3, 7 and 15 |
| `make logic` | lint, synthesis, the reset test and the self-checking bench of mdll_ctrl |
| `make flow` | mdll_ctrl through the stock OpenROAD flow, its slack at both libraries, and its routed netlist in Icarus (about 20 minutes) |
| `make logic-sweep` | 144 cold starts of the logic around its plant (N = 8 to 15 on the tt_25c, ss_125c and ff_m40c plants) |
| `make model-rerun CORNER=ss_125c` | the behavioural model on the last sign-off run's `blocks` figures |
| `make plots` | the plots in `doc/` from the last runs |

## Documents

- [Datasheet](doc/datasheet.md): ports, operation, every figure with the run that made it.
- [Design review](doc/design_review.rst): faults found in the plan and what covers each.
- [Design failures](doc/failures.md): each failed attempt with its cause and fix.
- [Logic layout flow](doc/flow.md): mdll_ctrl through OpenROAD, its constraints, slack and layout.
