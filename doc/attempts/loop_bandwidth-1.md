# Loop bandwidth, first attempt

## Result

The model (benches/behavioural.py on the blocks bench's figures of the first transistor loop at
each corner, before the pump DAC existed) gave bw_mhz of 27.7 MHz at tt_25c, 10.1 MHz at ss_125c
and 156 MHz at ff_m40c, where g reached 1 at N = 8.

## What was tried

The model calibrated the pump as the gain calibration would: a first reading at PDAC 0, then the
code nearest g = 0.20. With no DAC figures it took the first loop's I_cp (19.6 µA at tt_25c) as
code 4 and scaled it by 1.2 a code, so PDAC 0 gave 9.4 µA.

## Why it fell short

The lock points of N = 8 to 15 over corners need 1.9 µA (ff_m40c, N = 8) to 82 µA (ss_125c,
N = 15) for g = 0.20, a span of 43 against the DAC's 15.4. At ff_m40c and N = 8 the lock point
sits at 0.25 to 0.32 V, where K_f is 4.9 to 7.1 /V.
