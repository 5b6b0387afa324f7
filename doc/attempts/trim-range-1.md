# TRIM search at the ends of its range at N = 15, attempt 1

The TRIM search walks from mid TRIM in 8-LSB steps with SKIP on, then halves. Its first decision
is taken at mid TRIM, where the ring's own edge after a skipped injection lands twice the path
offset from REF. SEL keeps that edge only within T/4 (53 ps at 4.6875 GHz), so the search from mid
holds only for a path offset within about 26 ps at N = 15. The design keeps the offset at mid TRIM
within 21 ps (DR-33).

## What was tried

The logic bench runs the search around its REF-cycle plant with the path offset at mid TRIM set
so that the centred code lies near either end of TRIM's range (`benches/logic.py`, c53ef58).

| case | N | path offset at mid TRIM | result |
|---|---|---|---|
| path_low_n15, path_high_n15 | 15 | +21 ps, −21 ps | locked, TRIM 12 and 46, DJ −0.50 and −1.70 ps |
| trim_low_n8, trim_high_n8 | 8 | +33 ps, −36 ps | locked, TRIM 1 and 59, DJ −1.70 and −1.10 ps |
| trim_low_n15, trim_high_n15 | 15 | +33 ps, −36 ps | CAL_FAIL after two fall-backs to ACQ |

## Why it fell short

At N = 15 the first skip at mid puts the next edge 66 to 72 ps from REF, so injection stops, the
skipped edges that follow show SLIP, and the search falls back to acquisition twice. At N = 8 T/4
is 100 ps and the same offsets lock. The two N = 15 cases stay in the bench as listed misses.

## Next step

The design holds the nominal offset at mid TRIM within ±8 ps at every corner (DR-11), so these
cases need more than 18 ps of offset on top of it. A search that starts from such an offset at
N = 15 needs a first decision that does not rely on the edge after a skip.
