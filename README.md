# moth-inject

moth-inject is a multiplying delay-locked loop (MDLL) that clocks one core of a many-core
accelerator at 2.5 to 4.6875 GHz from a 312.5 MHz reference. It is designed on the ASAP7
predictive kit for a 0.7 V ±5 % supply shared with the core, from -40 to 125 °C. Once every N ring
cycles a multiplexer in the ring replaces the ring's own edge with the clean reference edge. This
resets the phase error that supply noise builds up in the ring, while a slow frequency-tracking
loop keeps the ring centred on N times the reference.

```
 REFIN ──► refpath ──────────── REFP/REFN (clean edge) ─────────────┐
  312.5 MHz  │ replica flip-flop + 6-bit DCDL (T5..T0)               ▼
             └──► REFD ─► pfd ─UP/DN─► cp ─► lpf ─► VCTRL ─► bias ─► VBP/VBN ──┐
                           ▲                               VBPCP/VBNCP ─► cp   │
                           │ DIV                                               ▼
                      selgen ◄── divider (3 × 2/3, N = 8 + NSEL) ◄── ring phases
                           │ SEL/SELB                                          │
   ┌───────────────────────▼───────────────────────────────────────────────────┘
   │ ring: inj_mux ─► stage 1 ─► stage 2 ─► stage 3 ─┐  pseudo-differential, crossover,
   │          ▲ FB (P/N swapped)                     │  32 switched-capacitor bands B4..B0
   │          └──────────────────────────────────────┘
   └─► clkbuf ─► CLKOUT ─► clock-tree root (kit BUFx24 and 30 fF)
 ipd: FB against REFP through dummy mux inputs ─► EARLY; DIV against REFD ─► SLIP
```

## Results

Every figure is from a schematic simulation in ngspice on the ASAP7 models, with 0.15 fF on every
local net. The model rows are open, because the behavioural model, the noise budget and the
control logic are not built yet (see `signoff/pending`).

| row | limit | tt_25c | ss_125c | ff_m40c | run |
|---|---|---|---|---|---|
| lowest frequency, slowest band (GHz) | ≤ 2.5 | 1.54 | 1.60 | 1.18 | `blocks`, ring bench |
| highest frequency, fastest band (GHz) | ≥ 4.6875 | 5.95 | 4.71 | 7.04 | `blocks`, ring bench |
| least band overlap (%) | ≥ 8 | 81.9 | 26.3 | 205 | `blocks`, ring bench |
| lock at N = 15 | 1 | 0 | 0 | 0 | `loop`, two-run form |
| DJ of the injected cycle, mid TRIM (ps) | ≤ 5 | 22.8 | 120.8 | 16.8 | `loop`, transistor run |
| power at 4.6875 GHz (mW) | ≤ 8 | 0.45 | | | `loop`, transistor run |
| lock, whole transistor loop, 34 REF cycles | 1 | 1 | not run | not run | `make loop-full` |
| DJ, whole transistor loop, mid TRIM (ps) | ≤ 5 | 22.8 | not run | not run | `make loop-full` |
| power, whole transistor loop (mW) | ≤ 8 | 0.45 | | | `make loop-full` |

In the CI run the two-run lock reads 0 at every corner. At tt_25c the settling half locks and the
ten transistor cycles hold exactly 15 CLKOUT edges each, but the transistor loop settles with DIV
2.5 ps ahead of REFD (a static pump offset), and the correction check expects the error to fall
under 1 ps, so the row stays open. DJ at mid TRIM misses its limit because the DIV path runs about 23 ps behind the REFD path. The
trim logic, which is not built yet, is to take that out. The bandwidth, spur, random jitter, supply
jitter, cold start and model agreement rows come from the model and are not measured yet.

![tuning curves](doc/tuning_curves.png)
![lock transient](doc/lock_transient.png)

## Running it

You need the machine's tools: `ngspice` (45, with the OSDI BSIM-CMG model of the kit), the ASAP7
kit under `$PDK_ROOT`, Python 3.11 and `signoff`, the project's sign-off command. Python packages
go into `.venv` on the first `make`.

Run the main job, the whole loop at the typical corner with its results:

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

Other targets:

| target | what it runs |
|---|---|
| `make blocks CORNER=ss_125c` | every block bench at one corner |
| `make loop-full` | the loop on transistors alone over 40 reference cycles (about an hour a corner) |
| `make startup` | the ring started from its latched state, at every corner |
| `make plots` | the plots in `doc/` from the last runs |

## Documents

- [Datasheet](doc/datasheet.md): ports, operation, every figure with the run that made it.
- [Design review](doc/design_review.rst): faults found in the plan and what covers each.
- [Design failures](doc/failures.md): each failed attempt with its cause and fix.
