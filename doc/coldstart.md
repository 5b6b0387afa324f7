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

Run the cold start at one corner from the model bench's log, which holds every figure it reads
and lies in build/signoff/mdll/spec/model/CORNER after `signoff run` or `signoff sim`:

```
.venv/bin/python benches/coldstart.py tt_25c build/signoff/mdll/spec/model/tt_25c/command.log
```

More than one log can be given, and where a figure repeats the first log's stands.

The run folder is build/coldstart/CORNER. `--mux-skew=PS` sets the lag of the mux's FB path
behind its REF path at both N in place of the ring bench's, to move the ring's own edge against
the injected one, and runs in its own folder. The bench prints each state's REF cycles at N = 8 and
15, then the figures. `measure(corner_name, model, folder, log)` gives the same figures to a
bench that already holds the model, and `with_settings(model, figures)` adds the detector
settings to it. A run that does not reach LOCKED or CAL_FAIL within 1,500 REF cycles fails and
names the state it stopped in, and a run that ends in CAL_FAIL fails too.

## Results

The runs below are model, on commit da95cce, from the figures of `signoff sim` of the model bench
at tt_25c on the same commit (schematic blocks). The nominal run is the model bench's own cold
start, and `benches/coldstart.py` on that bench's log gives the same cycles. The limit is 3 µs
(937 REF cycles). Reset is released half a REF cycle before the logic's first clock.

| state | N = 8 (REF cycles) | N = 15 (REF cycles) |
|---|---|---|
| RESET | 0.5 | 0.5 |
| BIAS | 32 | 32 |
| FORCE | 10 | 17 |
| BAND | 95 | 114 |
| GAIN | 75 | 75 |
| ACQ | 49 | 48 |
| INJECT | 2 | 2 |
| SDLY | 45 | 45 |
| TRIM | 288 | 231 |
| LOCK | 16 | 16 |
| to LOCKED | 612.5 (1.960 µs) | 580.5 (1.858 µs) |
| codes at lock | band 31, PDAC 5, SDLY 25, TRIM 22 | band 10, PDAC 6, SDLY 9, TRIM 27 |

`coldstart_us` is 1.960 µs at tt_25c, set by N = 8, 324.5 REF cycles inside the limit.

TRIM's walk is the only part whose length depends on the offsets, so the nominal run is not the
slowest one. The runs below set the mux's FB-path lag behind its REF path at both N
(`--mux-skew`), in place of the ring bench's 10.4 ps at N = 8 and 5.8 ps at N = 15. The nominal
runs end 10 and 5 codes below mid TRIM (about 12 and 6 ps), so the ring's own edge at mid TRIM
lies 0 to 1.5 ps later than the lag. A lag of +19.2 ps therefore puts it about 20 ps late and
−22.8 ps about 22 ps early, near the 21 ps that the design allows either side.

| FB path after REF path (ps) | N = 8 | N = 15 |
|---|---|---|
| −22.8 | 676.5 cycles, 2.165 µs, TRIM 54 (351 cycles of TRIM) | 695.5 cycles, 2.226 µs, TRIM 54 (345) |
| +13.0 | 612.5 cycles, 1.960 µs, TRIM 20 (288) | 637.5 cycles, 2.040 µs, TRIM 20 (288) |
| +15.0 | 612.5 cycles, 1.960 µs, TRIM 18 (288) | 649.5 cycles, 2.078 µs, TRIM 18 (300) |
| +17.0 | 618.5 cycles, 1.979 µs, TRIM 16 (294) | 650.5 cycles, 2.082 µs, TRIM 16 (300) |
| +19.2 | 670.5 cycles, 2.146 µs, TRIM 14 (345) | CAL_FAIL after 630.5 cycles at TRIM 8 |

At N = 15 with a lag of +19.2 ps (and +19.5 ps, which gives the same cycles) the walk does not
stop at TRIM 16 and takes its next 8-LSB step to TRIM 8, although DIV − REFD on the skipped cycle
has already moved from −11 ps at TRIM 24 to +2.5 ps at TRIM 16. At TRIM 8 it reads −32 ps on the
first skipped cycle and −56 to −68 ps on the three after it, so SLIP trips and the fallback runs
ACQ again. The retry walks from TRIM 16 to 8 once more, and the second trip sets CAL_FAIL. N = 8
takes the same walk and locks at TRIM 14. The cause is not yet known, and the case is open in
`signoff/pending` (trim_late_n15).

The bands and pump codes match those that the model bench's bandwidth calibration picks (band 31
at PDAC 5 for N = 8, band 10 at PDAC 6 for N = 15). The slow and fast corners were run with the
nominal lag only (see the datasheet's Cold start).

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
- With only five bands in the model bench's figures, 27 bands come from the period law. Band
  search passes through them but ends on measured bands at tt_25c.
- The supply is steady, so K_s plays no part.
- The pump bench gives the net charge a REF cycle at I_cp only, and ACQ scales it with I_acq.
