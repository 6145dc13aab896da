# Start-up slowed by the longer PMOS load sources

## What failed

With the PMOS load sources at 640/2 um, the wake bench on the extracted core at c8bcc6a gave `cm_settled_ns` = 456.7 ns at tt, over the 450 ns of the `startup` row (285.9 ns at tt in CI at 3886977, with the sources at 640/1 um).

## Cause

The longer sources doubled the gate capacitance on PG. The start-up boost, at most 200 uA out of PG, slewed PG down from VDD more slowly, and the CMFB loop's crossover fell to 2.7 MHz at tt (cmfb bench, phase margin 81 degrees), against 6.4 MHz in CI at 3886977. The last 200 mV of the IF common mode then settled with a time constant of about 58 ns, read from the wake record.

## Fix

- The boost's current limit in `cmfbamp` (M12) goes from 20 to 40 uA, with its CMS switch (M13) at twice the width, so up to 400 uA leaves PG. Alone, this gave 430.5 ns at tt.
- The degeneration of the CMFB input pair (R5) goes from L = 30 to L = 7 um, which brings the crossover back to 4.9, 5.7 and 4.1 MHz at tt, ss_cold and ff_hot, with a phase margin of 74, 70 and 78 degrees.

Both together give `cm_settled_ns` = 320.9 ns at tt. These figures are from `signoff sim signoff/cesmix.toml wake` and `cmfb` on the extracted core, run in a scratch copy of the project that equals the commit of this fix.
