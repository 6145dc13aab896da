# Circuit figures of the model's long records

`make twotone` runs the two-tone sweep, the SFDR and the trim statistics on the model at each corner. The model itself is fitted by the model bench at that corner. The other circuit figures come from records under `build/model_inputs`, one per kind and corner, and each record carries the corner it was made at. The loader refuses a record whose corner is not the one being modelled, and a corner with a missing record stops with the make target that writes it. No figure is typed into the code.

| Figure | Run | Written by |
|---|---|---|
| SSB noise figure | the noise bench (`signoff/cesmix.toml`) at the corner | `make model-inputs` |
| Offset before trim | the offset bench's mismatch samples at the corner | `make mismatch` |
| Comparator offset, mean and sigma | `benches/model_comparator.sp`, comparator alone, 30 mismatch samples | `make model-inputs` |
| Comparator noise per decision | the same deck, a `.noise` run of the preamplifier | `make model-inputs` |
| DAC code-to-offset table | `benches/model_dac.sp`, every code forced, CMPEN low and high | `make model-inputs` |

The comparator and DAC decks run in a configuration that `model/inputs.py` writes under `build/`, so CI never runs them. Both hold the IF at the common mode that the model bench finds at the same corner.

## Comparator and DAC decks

The comparator deck finds the trip point by bisection over plus or minus 30 mV. Each of the 16 trials starts from the operating point and strobes once, so no decision leans on the one before, and the bracket ends below 1 uV. The preamplifier noise is its output noise up to 10 GHz over its gain at 1 kHz. We do not refer each frequency to the input, because that would count the noise far above the preamplifier's band at full weight. The latch's own noise is not in this figure.

The DAC deck counts through the 64 codes twice, 40 ns a code, first with CMPEN low and then high, and reads the differential sink current in the second half of each slot. The post script reads the bits back, so a miswired source shows as a wrong code. The model turns the currents into IF offsets through the LO-averaged IF resistance of the model at the same corner.

## Trim statistics

Each of 2000 seeds draws a pre-trim offset from the rms of the offset samples and a static comparator offset from the comparator samples' mean and sigma. Every strobe then adds its own noise: the preamplifier's figure and the IF noise in the noise bandwidth of the IF pole, taken from the SSB noise figure and the model's gain. The search runs the RTL's sequence on the simulated DAC table, so a missing code or an uneven step shows in the residual. The same seed is searched again without noise, and the table counts the seeds whose code the noise moved. A seed drawn beyond every simulated sample (pre-trim or comparator) is an extrapolation of the Gaussian fit and is counted and marked as such.

The SFDR is given in 1 MHz about the IF, not in the IF pole's bandwidth.

## Making the records

The records belong to the circuit they were run on, so they are made again whenever a schematic or the core's layout changes. From a clean commit, the records of every corner and the table are made by:

```
make setup all
for corner in tt ss_cold ff_hot; do
  make mismatch CORNER=$corner JOBS=4 || break
  make model-inputs CORNER=$corner MODEL_JOBS=4 || break
done
make twotone
```

`CORNER` on the command line keeps each target to that corner. `JOBS` caps the offset samples run at once and `MODEL_JOBS` the comparator samples, while the model, noise and DAC runs take one core each in turn. Every sample has a fixed seed (the offset rows' own 12 samples, 30 comparator samples), so the number of jobs changes the wall time only. `make mismatch` empties `build/mismatch/runs` each time it starts, but the corner's record stays in `build/model_inputs`. Each record names the commit it was made at and any uncommitted file that its benches read, and `make twotone` lists those sources under its table in `build/twotone.md`.

A corner with a missing or foreign record stops `make twotone` with the make target that writes each missing record, for example:

```
- ss_cold: no noise record at ss_cold (build/model_inputs/noise_ss_cold.json); make model-inputs writes it; no offset record at ss_cold (build/model_inputs/offset_ss_cold.json); make mismatch writes it; ...
make twotone: failed at ss_cold, ff_hot; see build/twotone.md
```

The corners that have all their records are still tabled, and make exits with an error.

## Figures of the full records

At ed34bfe (split-degeneration transconductor, extracted core) the records were made in a clean
clone with every corner at once: `make mismatch JOBS=5` (the offset rows' 12 samples at each
corner), `make model-inputs MODEL_JOBS=2` beside it, then `make twotone`. The comparator-alone deck
ran with its instance as it is now committed (see the design note "Comparator deck left with a
removed port"). The tt offset samples equal those of CI at 1a929e6 to the last digit.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| SSB noise figure (noise bench), dB | 13.51 | 13.94 | 13.23 |
| IF common mode (model bench), V | 1.248 | 1.181 | 1.314 |
| DAC step, mean (least, largest), mV | 1.93 (1.74, 1.94) | 2.00 (1.78, 2.02) | 1.72 (1.57, 1.73) |
| Comparator offset, mean and sigma of 30 samples, mV | +0.31, 0.68 | +0.27, 0.59 | +0.36, 0.85 |
| Comparator preamplifier noise, rms, mV | 0.25 | 0.19 | 0.32 |
| IF noise per decision, rms (model), mV | 0.22 | 0.22 | 0.20 |
| Offset before trim, rms of the 12 offset bench samples, mV | 3.68 | 3.77 | 3.64 |
| SFDR in 1 MHz about the IF (model), dB | 65.2 | 64.6 | 66.1 |
| Offset after trim, rms of 2000 seeds (model), mV | 0.99 | 0.92 | 1.12 |
| Offset after trim, worst (model), mV | 3.31, extrapolated | 2.94, extrapolated | 4.18, extrapolated |
| Seeds drawn beyond the simulated samples, of 2000 | 199 | 188 | 260 |
| Seeds whose code the decision noise moved, of 2000 | 285 | 246 | 345 |
| Least code margin (model) | 23 | 23 | 22 |

The comparator figures equal those of an earlier trial run on the transconductor with two sinks,
since the comparator alone is the same cell; the DAC steps moved by under 0.05 mV with the IF
resistance. The runs shared the 8 cores, so their wall times from the logs' first and last writes
are only a guide: `make mismatch` 60 min for 36 samples with 5 at once, `make model-inputs`
21 min, and `make twotone` 11 min. The shell's CPU account was not taken.
