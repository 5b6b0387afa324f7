# Acquisition margin with I_acq following PDAC

The acquisition loop must cross over at or below 2π·f_ref/10 with at least 55° of phase margin at
every corner (the architecture, section 2, Acquisition mode), and the gain calibration needs a
steered current of at least 0.26·I_cp (section 2, Gain calibration). This note records why one
ratio cannot serve both, and what the pump does instead.

## What was tried

After calibration I_cp·K_f = g·C_t·f_ref, so with I_acq = r·I_cp the crossover is
ω_c ≈ r·g·R1·C_t·f_ref² and the zero sits at 1/(R1·C1). With R1 = 150 kΩ, C1 = 250 fF and
C2 = 25 fF (all scaled by rscale and cscale), ω_c/ω_z moves with (rscale·cscale)² (0.41 at ff,
2.07 at ss) and with g over the window 0.148 to 0.259, a spread of 8.9. With C2 = C1/10 the
margin stays at 55° or more only for ω_c/ω_z between about 2.5 and 4.5.

The loop gain L(s) = I_acq·K_f·f_ref·Z(s)/s was evaluated numerically at the three corners and
three values of g, without and with the PFD's half-period delay e^(−sT/2):

| r = I_acq/I_cp | worst margin, no delay | worst margin, with delay | largest ω_c / (2π·f_ref/10) |
|---|---|---|---|
| 0.10 | 42° (ff, g = 0.148) | 38° | 0.61 |
| 0.14 | 46° | 32° | 0.78 |
| 0.275 | 36° (ss, g = 0.259) | 13° | 1.23 |

The best worst-case margin with the present filter is about 46° without the delay and 38° with it,
so 55° is out of reach for any single ratio. A ratio of 0.26 or more also puts the crossover above
the limit at ss.

## What the pump does

The calibration legs are separate from the acquisition legs, so the two ratios are set apart:
I_gcal = 11/40 = 0.275·I_cp for the gain count, and I_acq = 4/40 = 0.10·I_cp, where the worst
margin with the delay peaks (crossover at most 0.61 of the limit). Figures are from the
calculation above, not from a simulation.

## What would close it

With C_t kept at 275 fF, a filter of R1 = 200 kΩ, C1 = 270 fF and C2 = 5 fF gives about 54° with
the delay and 61° without it at r = 0.10, crossover at most 0.97 of the limit (same calculation).
C2 then comes close to the pump's own capacitance on VCTRL, which must be counted in it.
