# ipd, attempt 2: SDLY's range at the lock bands

## Design tried

SDLY must hold EARLY's split, with injection on, at every lock point from N = 8 to N = 15 at
every corner, with a step of at most 1.5 ps and five bits (the architecture, section 3, ipd). The
split sits where REFP delayed by SDLY meets the stage-0 edge after its trip through the data
line, so it moves with the mux delay at lock. The range had been tested in band 00000 only.

The detector bench now runs EARLY's split at the lock band and VCTRL of N = 8 and N = 15, with
the real bias, the band code on the mux and its next stage, and P0 and N0 loaded as in the core
(stage 1, the detector, selgen's balance pairs, and the clock buffer with its tree root).

The first design was measured at the lock points of the ring bench in the CI run of 0399a9b
(band, VCTRL): 01010 at 0.3206 V and 11111 at 0.3113 V (tt_25c), 00101 at 0.3242 V and 10101 at
0.3207 V (ss_125c), 10000 at 0.3284 V and 11111 at 0.2752 V (ff_m40c). The runs called the
bench's `lock_split` at one lock point, on the circuits of 6d82627 with the deck of ff6afda
(schematic).

| figure | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|
| mux delay at N = 15, REFP to the P0/N0 crossing (ps) | 27.2 | 28.7 | 28.3 |
| mux delay at N = 8 (ps) | 51.1 | 48.9 | 56.0 |
| split code at N = 15, first design | 20 | 16 | 27 |
| split code at N = 8, first design | above 31 | above 31 | above 31 |
| SDLY step, mean (ps), first design | 1.05 | 1.22 | 0.97 |

The mux delay at lock follows the lock frequency and is nearly the same at every corner. The SDLY
step and the sampler's own offset (data line against clock line and StrongARM) scale with the
corner instead, by about 1.16 and 0.92 for the step and 1.4 and 0.64 for the offset at ss_125c
and ff_m40c against tt_25c. A fixed offset in the clock path moves every split by the same
number of codes at every corner, so the splits at N = 15 spread over about 11 codes between
ss_125c and ff_m40c before the 20 to 28 codes between N = 15 and N = 8 are added.

Two changes were made in the second design:
- six varactor fins a code instead of five, which keeps the largest step under 1.5 ps at
  ss_125c;
- two slvt inverters between the clock line and the clock driver, and the two codes of extra
  load on the data line removed, so the range starts later against the data (code 0 moved from
  40.9 to 49.5 ps after REFP at tt_25c).

The stage-0 inputs of the detector also grew from 5 to 8 fins, to match a ring-stage input.

A third trial with a one-fin second inverter moved the range 1.7 ps further at tt_25c. It put the
N = 15 split at code 4 (5.3 ps of room) at ss_125c and the N = 8 split at code 31 at tt_25c, on
the range's last step, so it was not kept.

## Figures of the second design

From `benches/ipd.py CORNER full` on commit 3053e34 (schematic), at the lock bands of the same
corner's ring bench run (commit 2a0f016). The datasheet gives the full table (Detector, mux and
divider at the lock points).

| figure | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|
| SDLY step, least to largest (ps) | 1.16 to 1.23 | 1.32 to 1.46 | 1.05 to 1.12 |
| split code at N = 15, room below and above (ps) | 11, 12.6, 24.4 | 6, 8.1, 34.7 | 18, 19.4, 14.7 |
| split code at N = 8, room below and above (ps) | 31, 36.4, 0.5 | 21, 28.1, 14.8 | above 31 |
| stage-0 delay at N = 8 (ps) | 50.9 | 49.2 | 54.7 |

At ff_m40c the N = 8 split needs a clock about 11 ps beyond the last code (stage-0 delay 54.7 ps
plus a sampler offset of about 28 ps, against 71.6 ps at code 31).

## Why it fell short

With one offset and 31 steps no placement holds both lock points at every corner. Moving the
range later to help ff_m40c at N = 8 takes the N = 15 split at ss_125c below code 0 first. Even an
offset that stayed fixed in picoseconds over the corners would leave only about 2.6 steps (3 ps)
of room at N = 8 at ff_m40c, where the N = 8 lock point sits low in the window (0.28 V) and the
mux is slowest.

## Next step

Both need a change of the detector's ports, which the design review must see first:
- a range bit driven by the logic from N (for example NSEL2, which splits N = 8 to 11 from 12 to
  15), adding a fixed delay to the data line, so each half of the N range needs about 14 ps of
  span;
- or SDLY's step taken from a varactor line biased like the ring (VBP, VBN and the band code), so
  the split code stays the same at every N and corner and the range only has to hold offsets.
