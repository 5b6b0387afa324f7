# Loop bandwidth, second attempt

## Result

With the pump DAC built (PDAC[3:0], 4.0 to 60 µA at tt_25c in ×1.2 steps) and the ring re-sized
so that both lock points sit in the middle of the window, the model gives 10.1 to 11.2 MHz at
tt_25c for N = 8 and 15 in the band that the band search keeps and its neighbours (blocks bench,
tt_25c, schematic figures into the model). At the other corners the model was run on the ring
and pump benches' own runs of the same circuits, with the other block figures of the earlier CI
run: 10.4 to 12.2 MHz at ss_125c, and at ff_m40c 11.3 to 13.5 MHz at N = 15 but 26.0 and
27.3 MHz at N = 8 (bands 31 and 30).

## What was tried

The DAC's range was centred on the measured need at N = 15 of the first loop, 4 to 66 µA over
corners. The model judges the band that the search keeps and its two neighbours.

## Why it fell short

At ff_m40c and N = 8 the ring's K_f at the lock point (0.27 V, about 6.6 /V in the ring bench)
needs about 2 µA for g = 0.20, and PDAC 0 gives 4.35 µA there (g about 0.45). The need now spans
2 µA (ff_m40c, N = 8) to 36 µA (ss_125c, N = 15, band 00111 at code 12), a ratio of 18 against
the DAC's 15.4. Moving the whole range down by 2.2 would leave ss_125c short at the top. Either
a wider DAC (×1.25 steps give 28) or a flatter tuning curve at low VCTRL at ff_m40c is needed.
