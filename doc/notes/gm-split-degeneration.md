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
