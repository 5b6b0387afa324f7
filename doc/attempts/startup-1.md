# Start-up from the latched ring, attempt 1

The start-up bench (benches/startup.py) runs the transistor ring, bias, divider, select
generator and reference path from the latched state (both outputs of every stage equal), asserts
FORCE for N + 2 REF cycles once the bias has settled, releases it and checks that the ring runs.
The run after the release passes, but the ring does not stay latched until FORCE, so the bench
does not yet show FORCE breaking the latch on its own.

## What was tried

- The latched levels were set as initial conditions (as in the ring's latch deck) with the
  deck started from 0 V (uic), which the divider's dynamic nodes need, and IREF ramped from zero.
  While the bias came up, P3 and N3 sagged together, the armed flip-flop passed a 0 V start
  through its nmos gates and SEL opened for about 180 ps, which broke the latch.
- The select generator's held-force and armed flip-flops, direct-force buffers and SEL were given
  initial conditions (closed). SEL then stays closed at tt, and the ring still leaves the latched
  state within about 0.75 ns (tt, schematic, the start-up deck cut to 5 ns).
- IREF was ramped from half its current with the bias nodes started at their operating point for
  that current (benches/startup_bias.sp). The ring again left the latch by itself at tt. At ss a
  SEL pulse from 74 to 255 ps after the start remained (start-up bench, ss_125c, schematic).

## Why it fell short

The latched state is a symmetric equilibrium of the two halves of each stage. In this deck the
divider, the select generator and the clock buffer load the P and N phases unequally, so the
equilibrium is not held once the transient starts, and the selgen flip-flops come up undefined
from 0 V because a latched ring holds both of their clock inputs at the same level.

## Next step

Start the deck from an operating point with the latched levels, as the ring's latch deck does,
holding the divider's dynamic nodes with node sets instead of uic, and count the ring cycles
before FORCE as a check that the latch held. The FORCE path itself is shown against a stopped
ring by the select generator bench (force_open_ps, force_open_ok).
