# Model agreement, first attempt

## Result

The model's mux now lands the injected edge later by a measured slope times the ring's own lead
over REF, and the model's K_f at N = 15 is the core's own at its lock point. Both figures come
from three short runs of the whole core in the same loop bench run. model_agreement went from
20.9 % to 14.9 % at ff_m40c and from 17.5 % to 4.3 % at ss_125c (loop bench, commit 104b805,
schematic), and the model's g now lies within 6 % of g_loop at both corners.

| figure | ff_m40c, e161856 | ff_m40c, 104b805 | ss_125c, e161856 | ss_125c, 104b805 |
|---|---|---|---|---|
| step_err_pct (VCTRL, DIV − REFD) | 20.90 (6.9, 20.9) | 14.93 (8.0, 14.9) | 17.55 (5.3, 17.5) | 4.26 (2.1, 4.3) |
| g_loop / model's g | 0.180 / 0.215 | 0.186 / 0.197 | 0.254 / 0.183 | 0.254 / 0.264 |
| first correction, transistors / model (ps) | 3.50 / 4.23 | 3.49 / 4.02 | 4.08 / 3.36 | 4.08 / 4.15 |
| injected edge a ps of the ring's lead (fs) | not in the model | −7.6 | not in the model | +26.8 |
| model's K_f at N = 15 (/V) | 3.76 (ring bench band) | 3.71 (core) | 0.90 (ring bench band) | 1.017 (core) |

## What was tried

The loop bench's edge-by-edge split of e161856 showed two paths that the model lacked: the
injected P0 edge moves 20.31 ps (ss_125c) and 19.70 ps (ff_m40c) for a 20 ps REF step, and the
core's K_f at ss_125c is about 11 % above the ring bench's band curve.

Both are now measured on the core itself. Three runs of the whole core from power-up start at the
fitting pass's lock voltage with the pump off (CP_EN low), inject once, and stop after the next
cycle. The second run meets the ring 20 ps later in REF than the first, so the change in the next
cycle's DIV − REFD over the change in the first gives the injected edge's slope. The third run
starts a few millivolts higher (10 ps of drift a cycle at the fitted K_f), which gives K_f once
the slope's share is taken off. With the pump off the pump's correction does not enter either
difference. The runs take about 5 minutes beside the settling run and do not lengthen the bench.

In the model (model/osc.va) the ring's own phase is kept apart from the pull through each REFP
edge, and the pull aims the injected edge at REF plus muxslope times that own phase's lead. With
muxslope at 0 the oscillator is unchanged, so the model bench, which does not give the slope,
prints the same bw_mhz as before.

## Runs

| run | command | commit |
|---|---|---|
| ff_m40c | `signoff sim signoff/mdll.toml loop --corner ff_m40c` | 104b805 |
| ss_125c | `signoff sim signoff/mdll.toml loop --corner ss_125c` | 104b805 |
| tt_25c | not run | |

At ff_m40c the core runs read DIV − REFD −6.40 then 7.69 ps (base), −24.22 then 7.56 ps (REF
later) and −5.56 then −2.65 ps (VCTRL 0.86 mV higher). The first run was aimed with the reference
path deck's REFD delay, which is 6.4 ps short of the core's, so the slope was taken over a ring
lead of 6.4 to 24.2 ps, not 0 to 20 ps as in the step. This gives −7.6 fs a ps against the
split's −15, and the model's first correction is still 0.53 ps above the transistors'.

At ss_125c the runs read −8.36 then 0.79 ps (base), −25.99 then 1.26 ps (REF later) and −5.58
then −8.35 ps (VCTRL 2.79 mV higher), over a ring lead of 8.4 to 26.0 ps. The slope came out
+26.8 fs a ps against the split's +16, and the core's K_f 1.017 /V against the ring bench band's
0.948 /V at the same voltage, so the model's K_f at its lock point was scaled by 1.073.

## Open

The remaining difference at ff_m40c is in the first correction. Both corners took the slope over
a lead 6 to 8 ps beyond the step's, because the first run is aimed with a path that leaves out
the core's two REF input inverters. Aiming the raised run first, and the base and later runs
from the path that it measures, would put the slope over the step's own range at the same cost.

tt_25c was not run on 104b805 within the time given to this attempt, so its figure there is
unconfirmed. The model bench was not rerun, because the model bench gives no slope and its model
is unchanged (bw_mhz stays 13.65 MHz at ff_m40c, 10.21 at ss_125c and 10.20 at tt_25c from the
earlier runs).

## After the merge

In the clean-clone run of `.ci/run` on cfff102, which also carries the detector's and the select
generator's retiming, the loop bench read 7.7 % at tt_25c, 4.6 % at ss_125c and 20.1 % at
ff_m40c (schematic). The ff_m40c figure is back over the 20 % limit, and the row is open again.
What moved between 104b805 and cfff102 at ff_m40c has not been traced.

On a Xeon machine the same circuits and benches read 7.8, 4.6 and 19.4 % in the clean-clone run of
440f029, and 19.45 % at ff_m40c in two `signoff sim` runs of the loop bench on fc50b1b, so
0.65 % of the 20.1 % comes from the machine (see the failures page, CI: model_agreement at ff_m40c
moves with the machine). The rise from 14.9 % on 104b805 to about 19.5 % after the merge has not
been traced. At ff_m40c the response against the twin reads −19.90 then 3.42, 2.96, 2.01, 1.56,
1.44 and 1.33 ps, and the model's −19.99 then 4.09, 3.23, 2.57, 2.05, 1.64 and 1.31 ps, so the
whole difference lies in the first correction.

The clean-clone run of 0002a8c on an AMD EPYC machine read 7.7, 4.6 and 20.1 % again, the
figures of cfff102's run, so the row is open once more.

## The first cycle at ff_m40c

Read from the raw files of the loop bench at ff_m40c in the clean-clone run of 0002a8c (the
transistor run less its twin, schematic, and the model's step run less its cycle before the step,
model), averaged from 0.1 to 3.15 ns after the step cycle's REFD edge:

| REF cycle after the step | VCTRL, transistors (mV) | VCTRL, model (mV) | DIV − REFD over VCTRL, transistors (ps/mV) | the same, model (ps/mV) |
|---|---|---|---|---|
| first | −0.317 | −0.341 | 10.7 | 12.0 |
| second | −0.241 | −0.271 | 12.2 | 11.9 |
| third | −0.162 | −0.217 | 12.2 | 11.8 |

The core's probes give 11.93 ps/mV with the pump off, so from the second cycle on the transistors
turn VCTRL into phase as the model does, and the first cycle's 3.40 ps against 4.09 ps splits
into two parts of about the same size: VCTRL moves 7 % less on transistors, and that move turns
into 12 % less phase.

The node's capacitance does not explain the first part. An AC run at ff_m40c of the bias, the
pump at PDAC 1 with UP and DN off and the filter in tracking (R1 bypassed), held at 0.325 V
through 1 MOhm with 1 A of AC into VCTRL, reads 223.0 fF at 100 MHz against the model's
C1 + C2 = 220 fF; the deck was a one-off and is not committed. The pump's charge for the 19.7 ps
longer DN pulse of the step cycle, and the bias's response within the first cycle, are the next
places to look. With the pump off, the model's own injection leaves 0.04 ps of a 20 ps lead
(three runs of the model's step deck at REF steps of 0, 10 and 20 ps), as its mux slope gives.
