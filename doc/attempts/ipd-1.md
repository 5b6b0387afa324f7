# ipd, attempt 1: EARLY's split on the real mux output at ss_125c

## Design tried

EARLY samples stage 0 (P0, N0) through two data lines that copy the sampler delay at code 0, with a
StrongARM clocked by REFP through the 5-bit sampler delay SDLY. Each P0 or N0 input sees one
ring_stage input (pmos_lvt 5, nmos_lvt 5). Two 1-fin keepers from the StrongARM's internal nodes
to its tail keep both latch sides on the tail after the passing edge turns one input device off.

## Figures (ipd bench, schematic, `.venv/bin/python benches/ipd.py <corner>`)

| figure | tt_25c | ss_125c | ff_m40c |
|---|---|---|---|
| split, injection on (code, ps) | 11, 51.83 | 10, 65.86 | 14, 44.39 |
| split, injection off (code, ps) | 10, 50.49 | 9, 63.63 | 13, 43.03 |
| sampler offset, on and off (ps) | 33.50, 33.51 | 43.97, 43.76 | 26.81, 26.48 |
| off split inside its code bracket | yes | no | yes |

At tt and ff the sampler's timing offset (clock minus stage-0 crossing at the split) agrees within
0.04 ps (tt) and 0.33 ps (ff) over every case. At ss it spreads from 43.76 to 44.67 ps, and the
split with injection off lands 0.7 ps below the delay of the code below its split code.

## Why it fell short

At ss the same stage-0 and clock edges (code 8, edge 19.87 ps and clock 64.34 ps after REFP) read
EARLY = 0 in one run and 1 in another that differed only in the operating point's start (nodesets
on the sampler's reset state and on the EARLY latch). The decision in a band of about 1 ps around
the split therefore depends on the sampler's state before the edge rather than on the edge
alone. At tt the same weakness showed as a StrongARM that stalled with its outputs at 0.35 and
0.53 V for 300 ps, which the keepers cured there. The keepers are 1 fin against the 4-fin input
pair and are evidently too weak at ss.

## Next step

Make the regeneration independent of the input devices: wider keepers (2 fins) or a bridge
between the two internal nodes during evaluation, and a second latch stage that only follows
full-swing outputs. Then check the sampler's offset against every case at ss.
