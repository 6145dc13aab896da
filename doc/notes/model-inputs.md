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

## Figures of a trial run

We ran the path once from an empty `build/`, with two offset samples a corner to keep it short. At tt this was `make mismatch CORNER=tt JOBS=2 MISMATCH_SAMPLES=2` and `make model-inputs CORNER=tt MODEL_JOBS=2` at 4cdb605. At ss_cold and ff_hot it was `make model-inputs CORNER=ss_cold MODEL_JOBS=2`, the same at ff_hot, and `make mismatch MISMATCH_CORNERS=ss_cold,ff_hot JOBS=2 MISMATCH_SAMPLES=2`, between 549a12a and a17f37e. None of these commits changed a schematic, the layout or a deck, so every record is of the same circuit. `make twotone` then ran at a17f37e. The model bench and the noise bench ran on the extracted core, and the comparator, DAC and bias cells are schematics. The tt figures are identical to those of the first run of the same decks at 3396c46.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| SSB noise figure (noise bench), dB | 15.48 | 16.12 | 14.93 |
| IF common mode (model bench), V | 1.249 | 1.178 | 1.317 |
| IF resistance, LO-averaged (model bench), ohm | 2226 | 2506 | 1876 |
| DAC step, mean (least, largest), mV | 1.89 (1.70, 1.90) | 1.97 (1.77, 1.99) | 1.70 (1.55, 1.71) |
| Comparator offset, mean and sigma of 30 samples, mV | +0.31, 0.68 | +0.27, 0.59 | +0.36, 0.85 |
| Comparator preamplifier noise, rms, mV | 0.25 | 0.19 | 0.32 |
| IF noise per decision, rms (model), mV | 0.27 | 0.30 | 0.25 |
| Offset before trim, rms of offset bench samples 1 and 2, mV | 8.22 | 9.30 | 7.32 |
| SFDR in 1 MHz about the IF (model), dB | 65.4 | 64.6 | 66.0 |
| Offset after trim, rms of 2000 seeds (model), mV | 1.03 | 0.93 | 1.14 |
| Offset after trim, worst (model), mV | 3.29, extrapolated | 3.14, extrapolated | 4.08, extrapolated |
| Seeds drawn beyond the simulated samples, of 2000 | 406 | 438 | 430 |
| Seeds whose code the decision noise moved, of 2000 | 332 | 277 | 387 |
| Least code margin (model) | 12 | 10 | 12 |

At tt the forced-code run puts codes 0, 31, 32 and 63 at +59.4, +0.85, -0.85 and -59.4 mV. Two offset samples only prove the path, so each pre-trim spread above stands on samples 1 and 2. The full records need `make mismatch` with the rows' own 12 samples at each corner.

The cost of these runs, as the shell counts the CPU time of its children on this machine, is below. At the same rate the 12 offset samples of one corner take about 4,000 s of CPU.

| Run | CPU, s | Wall, s |
|---|---|---|
| `make mismatch` at tt, two offset samples | 684 | 369 |
| `make mismatch` at ss_cold and ff_hot, two offset samples each | 1,322 | 682 |
| `make model-inputs` at tt (model bench, noise bench, DAC, 30 comparator samples) | 384 | 277 |
| `make model-inputs` at ss_cold | 376 | 273 |
| `make model-inputs` at ff_hot | 385 | 281 |
| `make twotone` at every corner | 436 | 437 |

None of these runs is part of CI. CI runs the model bench alone, in the `model_agreement` and `model_gain` rows and in the planted bias fault.
