# Cold start with the control logic co-simulated

The cold-start model runs mdll_ctrl, as written in rtl/mdll_ctrl.sv, inside an ngspice deck
through Verilator's d_cosim, around a behavioural plant in Verilog-A. The run starts from power-up
with the ring latched and the bias off, releases the logic's reset and goes on until LOCKED or
CAL_FAIL. `coldstart_us` is the time from reset release to LOCKED, the worse of N = 8 and 15.

The plant is a phase model at REF-cycle resolution. It keeps the time of the ring's own edge
against REF (tau, in ps) as a continuous state that grows at N·f_ref/f − 1 a second, where f
comes from the band's tuning curve at VCTRL. Just before each REF edge the detectors sample tau,
and just after it an injection pulls tau back to zero, so the logic sees one clean decision a REF
cycle and the simulator needs no ring-rate edges. Every edge the logic sees is made in the circuit
by pulse trains at the REF period and XSPICE parts with picosecond delays. The Verilog-A is
continuous-time only. A run takes 10 to 15 s of CPU.

## Blocks

| block | file | what it does |
|---|---|---|
| wrapper | model/ctrl_wrap.v | mdll_ctrl with one 23-bit input vector and two output vectors of 30 and 14 bits |
| ring | model/coldring.va | ring frequency per band and VCTRL, the latched start, FORCE, injection inside ±T_ring/4 of the REF edge, the prescaler's Q and CARRY, EARLY and SLIP before retiming |
| pump and filter | model/coldpump.va | I_cp or I_acq by PDAC code in proportion to the held DIV − REFD, the net charge a REF cycle, GCALUP and GCALDN, PRESET on both plates, C2 parallel to R1 + C1 with R1 shorted while ACQ is low |
| deck | model/coldstart.sp | timing trains, bridges, the retiming and skip-phase flip-flops, and the two modules |
| bench | benches/coldstart.py | builds the wrapper and the modules in the run folder, writes the deck per N, reads the state log |

The wrapper's outputs are split because the shim that `ngspice vlnggen` builds reads at most
32 bits of a port. The bench lists the d_cosim nodes in the order of the `inputs.h` and `outputs.h`
files that vlnggen writes, and refuses any other port list.

## Timing within a REF cycle

Every time is taken from the REF edge at the mux input.

| event | time | signal |
|---|---|---|
| skip phase toggles | −150 ps | ARM clocks the skip flip-flop, held in reset while SKIP is low |
| detectors sample | −40 to −5 ps | tau, DIV − REFD, EARLY and SLIP are held |
| injection | +5 to +40 ps | tau is pulled to zero where INJ_EN is set, the cycle is not skipped and the edge lies inside ±T_ring/4 |
| logic clock | +60 ps | mdll_ctrl's clk, standing for REFD |
| pump window | +100 to +500 ps | the held DIV − REFD times I_cp (or I_acq in ACQ) is delivered |
| retiming | +1,660 ps | EARLY and SLIP are clocked for the logic, so it reads each one REF edge late |

EARLY is 1 when the sampler fires before the stage-0 edge. The stage-0 edge is the REF edge plus
the mux's REF-path delay on an injected cycle, and the ring's own edge plus the FB-path delay
otherwise. SLIP is 1 when DIV − REFD lies outside the two-sided window. The prescaler counts one a
ring cycle while CNT_EN is high. Each of its bits is the sign of a sine of the count, so every bit
changes at the same count, and CARRY rises as Q wraps to zero.

## Parameters

| parameter | from |
|---|---|
| band table | each band's three tuning points where the figures give them; the other bands from a parabola in the band code through the given bands' periods at each control voltage; the lock bands at N on the curve that carries the ring bench's lock-run K_f |
| I_cp, I_acq, down/up ratio, net charge | the pump table read at the lock point of the lock band nearest the preset, as model/fit.py gives it |
| GCAL current | 0.275 of I_cp, or `cp_gcal_icp_ratio` where given |
| sampler | `ipd_nN_sdly_lo_ps` to `ipd_nN_sdly_hi_ps` on a straight line in the code, less the aperture `ipd_nN_early_on_sampler_ps` (that of the other N where the split at N was not found) |
| SLIP window | `ipd_slip_w_pos_ps` and `ipd_slip_w_neg_ps`, else 19 ps each side |
| mux delays | REF path `ring_nN_mux_ref_rise_ps`, FB path later by −`ring_nN_mux_skew_rise_ps` |
| DIV − REFD at zero tau | `selgen_div_tff_ps` less `refpath_refd_minus_refp_mid_ps`, with TRIM moving REFD over the delay line's measured range |
| decision jitter | an own-edge EARLY decision carries one seeded Gaussian draw a REF cycle of σ² = σ_ref² + N·σ_c², from `noise_nN_sigma_ref_fs` and `noise_nN_sigma_c_fs`; an injected edge moves with the sampler's clock and carries none |
| bias | settles with a 20 ns time constant from BIAS_EN, and the ring stays latched until FORCE has run with the bias up |

The bench prints every value that it takes as a default rather than from the figures.

## Running it

Run the cold start at one corner from the logs of the blocks and checks benches:

```
.venv/bin/python benches/coldstart.py tt_25c BLOCKS_LOG CHECKS_LOG
```

The run folder is build/coldstart/CORNER. `--mux-skew=PS` sets the lag of the mux's FB path
behind its REF path at both N in place of the ring bench's, to move the ring's own edge against
the injected one, and runs in its own folder. The bench prints each state's REF cycles at N = 8 and
15, then the figures. `measure(corner_name, model, folder, log)` gives the same figures to a
bench that already holds the model, and `with_settings(model, figures)` adds the detector
settings to it. A run that does not reach LOCKED or CAL_FAIL within 1,500 REF cycles fails and
names the state it stopped in, and a run that ends in CAL_FAIL fails too.

## Results

Model, on commit 98ded85 with mdll_ctrl of that commit, from the blocks and checks bench figures
of `signoff sim` at tt_25c on commit 39c5e32 (schematic blocks). The limit is 3 µs (937 REF
cycles).

| state | N = 8 (REF cycles) | N = 15 (REF cycles) |
|---|---|---|
| BIAS | 32 | 32 |
| FORCE | 10 | 17 |
| BAND | 95 | 114 |
| GAIN | 75 | 75 |
| ACQ | 49 | 48 |
| INJECT | 2 | 2 |
| SDLY | 45 | 45 |
| TRIM | 253 | 253 |
| LOCK | 16 | 16 |
| to LOCKED | 577.5 (1.848 µs) | 602.5 (1.928 µs) |
| codes at lock | band 31, PDAC 5, SDLY 25, TRIM 24 | band 10, PDAC 6, SDLY 9, TRIM 28 |

`coldstart_us` is 1.928 µs at tt_25c, 334 REF cycles inside the limit.

TRIM's walk is the only part whose length depends on the offsets, so the nominal run is not the
slowest one. The mux's FB-path lag was set, in place of the ring bench's, to put the ring's own
edge 21 ps either side of the injected edge at mid TRIM, the largest |e(mid)| that the design
allows. These runs are model, on commit 98ded85 with the same tt_25c figures, made with
`--mux-skew`.

| FB path after REF path (ps) | TRIM (REF cycles) | N = 8 | N = 15 |
|---|---|---|---|
| −22.5 (own edge 21 ps early) | 335 | 660.5 cycles, 2.114 µs, TRIM 51 | 685.5 cycles, 2.194 µs, TRIM 52 |
| +19.5 (own edge 21 ps late) | 294 | 619.5 cycles, 1.982 µs, TRIM 16 | 644.5 cycles, 2.062 µs, TRIM 16 |

A lag of +26.8 ps at N = 15 (the ring bench's 5.8 ps and 21 ps more, so about 28 ps late at mid
TRIM and beyond the design's bound) ended in CAL_FAIL after two SLIP fallbacks in TRIM. The bands and pump codes match those that the blocks
bench's own model picks (band 31 at PDAC 5 for N = 8, band 10 at PDAC 6 for N = 15). The slow and
fast corners have not been run, because no block figures of theirs were at hand.

## What it leaves out

- No mismatch seed is drawn, so the run gives the nominal offsets and not the worst seed. The
  runs with `--mux-skew` stand in for the offsets at the design's bound.
- At N = 8 the checks bench's ipd runs at tt_25c found no EARLY split inside SDLY's range, so the
  model places the split from the ring bench's REF-path delay (44.6 ps) and the sampler's
  aperture at N = 15, which puts it at code 25. A split beyond code 31 would end SDLY's search on
  its rail and the cold start at N = 8 in CAL_FAIL, so the N = 8 figure stands only as far as
  that placement does.
- DIV is tied low at the logic, which never reads it.
- The GCAL ratio and the bias settling time are defaults until a bench prints them.
- With only five bands in the blocks bench's figures, 27 bands come from the period law. Band
  search passes through them but ends on measured bands at tt_25c.
- The supply is steady, so K_s plays no part.
- The pump bench gives the net charge a REF cycle at I_cp only, and ACQ scales it with I_acq.
