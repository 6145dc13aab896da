# Transconductor: split degeneration for the stretch noise figure

## What failed

The stretch row `noise_figure_stretch` (at most 14 dB) was missed at every corner on the extracted core, with 15.48, 16.12 and 14.93 dB at tt, ss_cold and ff_hot in the CI run at commit 3886977. The two current sinks (about 30% of the output noise at tt) and the PMOS load sources (26%) gave most of it. A gate resistance of about 180 ohm per side, which no simulation saw, would have added about 1 dB.

## Cause

Each sink sat on one source of the pair, so its noise current reached one IF output only and did not cancel. The PMOS load sources ran at 0.18 V of overdrive, and their noise current goes with 2I/V_ov.

## Fix

The two sinks are replaced by one 3 mA tail at the centre of a split degeneration, with R_deg/2 from each source to the tail. The tail's noise then reaches both outputs alike and cancels between them, while the differential half-circuit is unchanged. The gate-bias replica copies the added drop with its own resistor (17.6 um long). The PMOS load sources go from 640/1 to 640/2 um for a larger overdrive. The pair is drawn with every finger contacted at both ends, and the noise bench carries its calculated gate resistance (13.5 ohm per side, the high-end figure of `layout/gate_resistance.py`) at every corner.

## Attempts

SSB noise figure from the noise bench (.noise with the quad held at each LO state), in dB.

| Attempt | Source and run | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| before, two sinks, PMOS at 640/1 um | extracted, CI at 3886977 | 15.48 | 16.12 | 14.93 |
| 1: split degeneration and one tail only | schematic, the trial in "Cesmix architecture" (Budgets), on scratch copies of the netlists of d71d751 | 14.09 | 14.48 | 13.74 |
| 2: as 1, with PMOS sources at 640/2 um and the replica resistor at 17.6 um | schematic, `signoff sim signoff/cesmix.toml noise --schematic` at 8fe704f | 13.47 | 13.76 | 13.21 |
| 3: as 2, drawn, with 13.5 ohm of gate resistance per side | extracted, `signoff sim signoff/cesmix.toml noise --corner tt,ss_cold,ff_hot` at 35ee667 | 13.51 | 13.94 | 13.23 |

Attempt 3 meets 14 dB at every corner on the extracted core, by 0.06 dB at ss_cold. The same bench with 1 mohm of gate resistance reads 13.33 dB at tt, so the 13.5 ohm per side costs 0.18 dB. After the CMFB amplifier was changed for start-up (note "Start-up slowed by the longer PMOS load sources"), the noise bench at c9a8c2a gave the same three figures. At tt its output noise is shared between the PMOS load sources (28.6%), the gm pair with its gate resistance (25.9%), the degeneration (20.6%), the source (10.3%), the switches (7.8%), the trim DAC and the load resistors (3.0% each), and the tail (0%). At ss_cold the PMOS sources take 31.3%. A longer PMOS channel, within the headroom left at ss_cold, is the next lever if more margin is wanted.

The conversion bench on the extracted core at c8bcc6a gives a gain of 13.91, 14.50 and 12.58 dB and a three-point IIP3 of +3.66, +3.37 and +3.44 dBm at tt, ss_cold and ff_hot, with 5.20 mA of supply at tt (`signoff sim signoff/cesmix.toml conversion --corner tt,ss_cold,ff_hot`).

## Rows on the extracted core

With the CMFB amplifier changed for start-up, the rows read as follows on the extracted core at ced119c (`signoff sim signoff/cesmix.toml BENCH --corner C`, one bench at a time). The wake figures at tt and ss_cold come from a scratch copy of the project equal to ced119c.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| SSB noise figure, dB | at most 18 (stretch 14) | 13.51 | 13.94 | 13.23 |
| conversion gain, dB | at least 8 (target 12) | 13.91 | 14.50 | 12.58 |
| three-point IIP3, dBm | at least -6 (target +1) | +3.66 | +3.37 | +3.44 |
| supply current in the conversion bench, mA | target 5.3 at tt | 5.20 | 5.05 | 5.29 |
| enable to calibrated IF, ns | at most 1500 | 1099.3 | 1099.3 | 1099.3 |
| IF common mode within 10 mV of its final value, ns | at most 450 | 320.9 | 337.4 | 360.4 |
| gain after calibration, dB | at least 8 | 13.92 | 14.49 | 12.60 |
| supply current in the wake bench, mA | at most 9 | 5.20 | 5.05 | 5.29 |
| CMFB phase margin, deg (crossover, MHz) | at least 45 | 74.0 (4.87) | 70.0 (5.65) | 77.5 (4.09) |
| power-down current, uA | at most 5 | | | 0.635 |
| core's conversion gain (`signoff/core.toml`), dB | at least 8 | 13.91 | 14.50 | 12.58 |
| two-tone IIP3 at -30 dBm per tone (stretch), dBm | at least -4 | -2.57 | | |
| model's conversion gain, dB, and its error against transistors | at least 8, at most 1 | 14.02, 0.102 | | |

The two-tone IIP3 at tt fell from -0.87 dBm in CI at 3886977 to -2.57 dBm. The cause is the longer PMOS load sources. In scratch copies of ed34bfe run on the schematic at tt (the core's layout key taken out), with only the sources' length changed, the twotone bench gives -2.54 dBm at 640/2 um and -0.45 dBm at 640/1 um, and the model bench with `make twotone CORNER=tt` gives -2.70 and -0.34 dBm, while the model's transconductor alone stays at +4.75 dBm in both. The loss is therefore in the IF loads' compression: at the same current the long sources need a larger drain-source voltage to stay in saturation, so they compress sooner on the IF swing. The conversion gain moves from 13.78 to 13.97 dB (twotone bench). We keep 640/2 um, since the sources at 640/1 um missed the stretch noise figure, and the two-tone row (at least -4 dBm) holds with 1.4 dB to spare.

The offset bench at tt, 12 mismatch samples, gives a trimmed offset of at most 1.80 mV (sample 12), an untrimmed offset of at most 6.93 mV (sample 8) and final codes at least 27 codes inside either end of the DAC.

With the planted fault in the bias cell (the PMOS that feeds the NB diode at a tenth of its width), the model's c1 falls from 3.62 mS to 1.51, 1.62 and 1.42 mS at tt, ss_cold and ff_hot, and `model_gain` reads 2.96, 5.97 and -0.48 dB, so the row fails at every corner. These runs are `signoff sim signoff/cesmix.toml model` in a scratch copy of ced119c with `tests/faults/gm_mirror.patch` applied and the bias netlist rebuilt.
