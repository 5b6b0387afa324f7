# Behavioural loop model

The model is the tracking loop of moth-inject in the phase domain, written in Verilog-A and run
in ngspice. The oscillator keeps its phase as an excess over N·f_ref·t, so its state stays small
and ngspice's tolerances stay meaningful over long runs. Every output is a smooth continuous-time
edge (about 15 ps from 10 to 90 %), and every event is built from `ddt`, so the modules can sit
beside transistor blocks. OpenVAF compiles `cross`, `timer`, `transition`, `idtmod` and
`absdelay` wrongly, and none of them is used.

## Modules

| module | file | ports | what it does |
|---|---|---|---|
| osc | osc.va | VDD VSS REFP SEL VCTRL P0..P3 N0..N3 CLKOUT PF FX | ring frequency from the band's three tuning points (a parabola in V_c, straight beyond the outer two), times 1 + K_s·(V_DD − V_DD,nom); while SEL is open the phase is pulled onto REF at the REFP mid crossing; stage 3 takes the new phase only once its outputs are flat; PF and FX carry the excess phase and frequency to the divider |
| divider | divider.va | VDD VSS PF FX INJ_EN SEL SELB DIV | divides the phase by N; SEL is open while N1 is high in the armed cycle; DIV rises a flip-flop delay after the ring's own N3 edge, from a copy of the phase taken after the replaced edge |
| pfd | pfd.va | VDD VSS REFD DIV UP UPB DN DNB | tri-state detector with bistable states and the bench's reset width |
| cp | cp.va | VDD VSS UP DN ACQ PRESET VPRE EN VCTRL | I_cp up and down at the chosen PDAC code and the lock point's VCTRL, I_acq while ACQ is high, the transistor pump's net charge a REF cycle as a steady current, VCTRL held at VPRE while PRESET is high |
| lpf | lpf.va | VSS VCTRL ZERO ACQ | C2 parallel to R1 + C1, R1 bypassed by the switch's on-resistance while ACQ is low |
| refgen | refgen.va | VSS REFP REFD | test stimulus: REFP and REFD at the reference path's delay difference, with a phase step at a chosen REF edge |

The deck is loop.sp. Its parameters are appended by the bench, and the `.osdi` files are compiled
into the run folder by every run, never committed.

## Parameters

fit.py reads the block benches' figures (the `name = value` lines of the blocks bench log) and
turns them into model parameters.

| parameter | from |
|---|---|
| band table | `ring_bandNN_lo_ghz`, `_preset_ghz`, `_hi_ghz` at 0.200, 0.325 and 0.450 V, or at the voltages `ring_bandNN_lo_v`, `_preset_v`, `_hi_v` where given; the blocks bench gives the band that band search keeps at N = 8 and 15 and both its neighbours |
| K_f at the lock point | the ring bench's lock runs `ring_n8_kf_per_v` and `ring_n15_kf_per_v`, taken 25 mV either side of `ring_nN_kf_vctrl` in band `ring_nN_band`; their ratio to the band parabola's K_f there scales K_f of every band at that N, and the oscillator is then tuned by a parabola about the lock point with that slope. Without the runs the parabola's K_f stands (the bench prints which) |
| K_s | `ring_ks_per_v` |
| mux delay | `ring_mux_delay_ps` as a share of the cycle at `ring_lock_ghz` |
| I_cp per PDAC code | `cp_icp_code00_ua` to `cp_icp_code15_ua` at 0.325 V and `cp_icp_codeNN_v200_ua`, `_v250_ua`, `_v400_ua`, `_v450_ua` at the other voltages, read at each case's lock point on a quartic in VCTRL; or `cp_icp_up_ua` and `cp_icp_dn_ua` taken as code 4, scaled by 1.2 a code and the same at every VCTRL (the bench prints which) |
| I_acq | `cp_iacq_ua`, scaled with the code and VCTRL as I_cp |
| net charge a REF cycle at lock | `cp_q_cycle_codeNN_fc` at the codes measured, on a straight line in I_cp between them, carried by the pump as a steady current (charge × f_ref); zero where no code is given (the bench prints which) |
| PFD reset width | `pfd_reset_ps` |
| DIV flip-flop delay, SEL gate delay | `selgen_div_tff_ps`, `selgen_sel_gate_ps` |
| REFD after REFP | `refpath_refd_minus_refp_mid_ps`, trim steps of `refpath_dcdl_lsb_mean_ps` and the range `refpath_dcdl_range_lo_ps`, `_hi_ps` (all three, or none for a model that is not trimmed) |
| CLKOUT delay | `refpath_clkbuf_delay_rise_ps` |
| C1, C2, R1 | circuits/lpf.sp times `cscale` and `rscale` of the corner |
| R1 bypass | a DC run of the lpf cell at 0.325 V, at the corner |

## Running it

Run the model at one corner from a blocks bench log:

```
.venv/bin/python benches/behavioural.py tt_25c build/signoff/mdll/spec/blocks/tt_25c/command.log
```

The bench reads g from the settling after a 5 ps REF phase step, first at PDAC 0 and then at the
code nearest g = 0.20, and gives the closed-loop −3 dB frequency of g/(z − 1 + g) for every band
whose lock point lies in the middle 60 % of the control window, at N = 8 and 15. `bw_mhz` is the
case furthest from 8 to 15 MHz. `supply_pp_ps` is the TIE peak-to-peak at CLKOUT over two periods
of the corner's supply ripple at N = 15, with the model first trimmed to the nearest TRIM step.
`step_response` in benches/behavioural.py gives DIV − REFD of every REF cycle after the corner's REF
phase step.

The loop bench compares the model with the transistor loop through benches/agreement.py. It
measures only the block figures that the model needs for the loop's own lock band and pump code
(`model_figures`), locks the model at N = 15 at that code and applies the corner's REF step
(`model_step`). Both responses are taken about their own pre-step values: DIV − REFD from the first
correction after the step on, and VCTRL a quarter REF period before each REFD edge, where the pump
is off. `step_error` gives the larger of the two differences over the transistors' peak, and
`loop_gain` reads g from the first correction on.

## What it leaves out

The model has no EARLY or SLIP detector, no GCAL path, no band search and no co-simulated logic
yet, and its supply ripple reaches the ring only through K_s (the clock buffer's own supply
sensitivity is not modelled). The devices are noiseless.
