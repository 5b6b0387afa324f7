# Random jitter at ff_m40c, attempt 1

The CI run of 113700d estimated 4.10 ps of random jitter at ff_m40c against the 4 ps row (ring
0.53, reference path and mux 0.21, pump, filter and bias through VCTRL 4.06 ps). The jitter
bench had locked its ring in band 11, the first band that reaches 4.6875 GHz inside its three
tuning points, at 0.29 V where K_f is 5.3 /V. Band search, the ring bench and the loop bench all
settle on band 16 at that corner (K_f 3.6 /V at 0.33 V in the ring bench), and VCTRL noise
reaches the output in proportion to K_f, so the estimate at band 16 would be near 3 ps.

The bench's lock-point search was changed to tune bands until the target lay between two
neighbours at the preset and to keep the nearest, as band search does. Run by hand at ff_m40c
(`benches/noise.py ff_m40c`), it found band 16 at 0.323 V with K_f 3.85 /V and ran the kick
transient (4.704 GHz, fit residual 2.1 fs). The node-noise run at the seventh of its twelve ring
bias points (ring06) then stopped with "Transient op failed, timestep too small", from the kick
run's node levels and again from the bias levels, so no figure was printed.

The change was taken back, since a jitter bench that stops fails the whole blocks bench at that
corner. Next: start the ring06 operating point from the kick run's levels with the ring's
phase held by a weak source that is released before the noise analysis, or step its VCTRL from a
neighbouring bias point, and rerun at all three corners.
