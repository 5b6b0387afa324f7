# SEL through a fast supply ramp, attempt 1

The start-up bench's power-up runs ramp both supplies from 0 V over 1 ns with INJ_EN and FORCE
low. The aim was to keep SEL below a fifth of the final supply (0.14 V at 0.7 V) for the whole
record, ramp included. Once the supply is up SEL is closed at every corner, and the bench judges
it from the end of the ramp. Within the ramp the aim holds at tt_25c and ss_125c and is missed at
ff_m40c.

## What was tried

- The idle clear alone. SEL rose to 0.27 V at 0.34 V of supply (tt_25c, band 11111), through
  the force device: the NOR that makes DIRECTX lagged the inverter after it, so DIRECT came up.
- lvt pull-ups in that NOR. No change below 0.4 V.
- 2 fF from DIRECTX and DIRECTB to the supply. SEL peaked at 0.12 V at tt_25c, but at ss_125c a
  released FORCE then closed SEL 38 ps after P1 (see the failures page). The capacitor moved to
  DIRECT, to ground, with DIRECTB's kept: 0.116 V at tt_25c, 0.061 V at ss_125c, and 0.160 V
  (band 11111) and 0.176 V (band 00000) at ff_m40c, at 0.34 to 0.37 V of supply.
- At ff_m40c, 4 fF on DIRECT and DIRECTB (0.172 V) and then 2 fF from ARMEDB to the supply
  (0.168 V), band 00000. Neither was kept.

Figures are from the start-up bench's power-up runs on the schematic (`benches/startup.py
CORNER`, commits 9dde325 and bc8e2dc, and the uncommitted variants named above).

## Why it fell short

At ff_m40c both the force path and the armed supply path are partly on below 0.4 V: ARMEDB and
DIRECTB lag the supply, and the slvt supply switch and SEL driver conduct at those gate levels.
Every gate in the IP is below threshold there, the ring does not run, and SEL closes by 0.41 V of
supply (0.55 ns into the ramp). With the supply up, SEL stays below 21 mV at every corner.

## Next step

A ramp of 10 ns or slower, closer to a real supply, would show whether the peak is a property of
the 1 ns ramp. A power-on level detector that holds the clear and the force path until the supply
passes about 0.45 V would remove the question, at the cost of a new block.
