# Supply droop, first attempt

## Result

A 20 mV step of the supply must leave every cycle's DIV − REFD within T/8 (26.7 ps at N = 15)
without the lock detector setting LOL (the architecture, section 2, Supply ripple, and DR-43). On
this revision two of the six cases meet it: the rise at tt_25c and the droop at ff_m40c. At tt_25c
the droop moves the first cycle by +19.5 ps and every cycle stays within T/8, but the loop removes
the error by only about 9 % a cycle, so six cycles set SLIP (W = 17.5 ps) and LOL is set. At
ss_125c the droop moves the first cycle by +49.5 ps, and the loop then falls into a lasting
alternation of about +30 and −30 ps, with injection on every other cycle and no relock, as the
review's held-out run showed. The rise at ss_125c (−43.5 ps) and at ff_m40c (+18.2 ps on a start
that had not settled) go beyond T/8 and set LOL. The figures are from `benches/droop.py` (the droop
bench, schematic, 2 ps step limit), started from the settling run of the CI run of 0399a9b, on
commit 322eb12, with SLIP from the ipd replayed on each run's recorded waveforms.

## What was tried

The review's run read about 1.1 /V of supply sensitivity in the first cycle at tt_25c, against
0.28 /V on the ring bench. The whole core was run with the pump in hold and the supply dropped by
20 mV for 30 REF cycles. Less the drift of VCTRL that the pump's hold leaves (0.2 to 0.3 mV a
cycle), K_s read 1.54, 1.63 and 1.12 /V in the first cycle at tt_25c, ss_125c and ff_m40c, and it
stayed within about ±0.15 /V of that for 30 cycles. The bias therefore has no slow path, and VBN
and VBP settle within the first cycle as they do on the ring bench.

The loop deck holds the static code levels on its stimulus supply. A ring bench lock run at
−20 mV read 1.59 /V at tt_25c with the band code on a fixed 0.7 V supply and 0.36 /V with it on
the stepped one (1.20 /V against −0.32 /V at ff_m40c), which accounts for the whole difference.
The band capacitors hang on one-fin NMOS switches whose gate is the code level, so each one
follows the ring node only up to the code level less a threshold. With the codes on the stepped
supply, as mdll_ctrl drives them, the droop bench reads the ring bench's K_s in the first cycle
(0.30, 0.77 and −0.30 /V at tt_25c, ss_125c and ff_m40c).

## Why it fell short

The code level's share of K_s grows with the number of band units switched in. It is about
−1.2 /V in band 01010 (tt_25c), so the ring's K_s runs from about +0.9 /V in band 00101 (ss_125c,
five units) to −0.3 /V in band 10000 (ff_m40c, sixteen units), and no setting of the bias alone
brings every lock band to about 0.25 /V. A change of the lock rule cannot help at ss_125c, where
the first cycle already passes T/8 and injection is lost, so the circuit must come down to about
0.25 /V. At tt_25c the droop's error falls by about 9 % a cycle, about half of the g_loop of 0.19
that the loop bench reads after a REF step there, and why the loop corrects a frequency error more
slowly than a phase step was not found. The next attempt should take the band
capacitors off the code level (a switch between each capacitor and VSS, so that an enabled
capacitor sees the whole swing), then set the bias's supply term against the ring's at every
lock band, and run the ring, blocks and droop benches again.
