# Ring supply sensitivity, first attempt

## Result

K_s misses its 0.6 /V budget at two of the six lock points. At ss_125c it is 0.84 /V at the
4.6875 GHz lock point (band 00110, VCTRL 0.339 V) and 0.41 /V at 2.5 GHz (band 10110, 0.334 V).
At ff_m40c it is -0.41 /V at 4.6875 GHz (band 10001, 0.329 V) and -1.24 /V at 2.5 GHz (band
11111, 0.274 V). The figures come from the ring bench with the core's loads (schematic,
`benches/ring.py ss_125c` and `benches/ring.py ff_m40c`, run folders build/runs/<corner>/ring-tune).
The first transistor loop measured 1.26 /V at ss and -0.83 /V at ff at its 4.6875 GHz lock points.

## What was tried

The ring frequency follows I/(C·V_DD) once the stage is starved, so K_s is about -1/V_DD
(-1.4 /V) unless the bias current rises with VDD at the same relative rate. The bias was sized with
a DC replica of one tail stack and one head stack, whose currents were swept against VDD at
every corner before the ring was run.

| change | effect on the replica at ss, VCTRL 0.325 V |
|---|---|
| head and tail sources and both bias diodes moved from lvt to slvt | head current sensitivity 4.4 to 4.0 /V |
| VBP diode widened from 12 to 36 fins, heads from 20 to 48 fins, copy of the VBN current raised to 1.2 times | head sensitivity 4.0 to 2.7 /V, VBP 0.19 to 0.35 V |
| PMOS mirror into the VBN diode made a single device | tail sensitivity 0.6 to 0.8 /V at ss, 0.4 to 0.6 /V at ff and tt |
| copy into the VBP diode made three devices in series, or its upper device three times wider | no change (2.71 and 3.12 /V) |
| fixed share from IREF doubled | raised every sensitivity, since VBN rose |

The single mirror stayed in, because it moved tt and ff towards zero (ring bench at band 01000,
0.325 V: 0.33 /V at tt, -0.23 /V at ff, 0.80 /V at ss, against 0.72 /V at ss and -0.66 /V at
ff with the stacked mirror).

## Why it fell short

At ss the head current rises with VDD about three times as fast as the tail current (2.7 against
0.8 /V on the replica), and the difference did not move with the length or width of the copy
that sets VBP. So the copy's output conductance is not its source, and the rest of the VBP path
was not isolated in the time available. A replica-biased head (a head stack in series with a tail
stack, VBP taken from their junction) or a regulated ring supply would remove the VDD term at
its source, at the cost of headroom at 0.665 V.

At ff the 2.5 GHz lock point sits low in the window, where the cold V-to-I carries little of the
summed current and the fixed share from IREF, which does not follow VDD, carries most of it. The
ring then falls with VDD almost as a starved ring with a constant current does (-1/V_DD is
-1.36 /V at 0.735 V). A bias whose fixed share also rises with VDD, or a steeper band array
that puts the 2.5 GHz point higher in the window at ff, would address that point.
