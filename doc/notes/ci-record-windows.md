# CI records cut to the windows they read

Most of CI's CPU went to whole-circuit transients that ran on well past the windows their post
scripts read. We cut the wake, offset and conversion records to those windows, and aimed the
crossed-comparator fault at a short bench of the search's first two decisions (`search`, row
`search_decisions`) in place of three wake records. No solver setting changed: every bench keeps
`reltol=1e-4`, and the wake, offset and conversion decks keep their 20 ps maximum step. Every row
keeps its corners, and the offset rows keep their 12 samples.

## How the changes were compared

Each change was run on the same circuit before and after: the extracted core (capacitance only)
with the other cells from their schematics, as CI simulates them. "Before" is the deck and post
script at 6d51e31, the commit ahead of the cuts, in a scratch copy of that commit built with
`make all`. "After" is 407ff7a, which holds every cut (wake at 46da05d, offset at 9542c37,
conversion at 407ff7a). The circuit of the two commits differs only by the comparator's PB port,
which reached no device. Some "after" runs were made at later commits up to 24d5a69, whose wake,
offset and conversion decks and post scripts equal those of 407ff7a. Each run was one
`signoff sim signoff/cesmix.toml BENCH --corner C` with one ngspice thread, and the offset runs used
`--samples 2`, which runs CI's samples 1 and 2. The figures
below are the post scripts' own, read from the same records with more digits than the benches
print. CPU is user plus system time of the whole `signoff sim` call, from `/usr/bin/time`, on this
8-core machine while other simulations ran beside it.

| Change | Figure | Run | Before | After | Difference | Allowed |
|---|---|---|---|---|---|---|
| wake ends at 1.85 us, tone window 1.35 to 1.85 us | gain after calibration | wake, tt | 13.7759 dB | 13.7758 dB | 0.0001 dB | 0.05 dB |
| | enable to calibrated IF | wake, tt | 1099.31 ns | 1099.31 ns | 0.00 ns | 1 ns |
| | IF common mode within 10 mV | wake, tt | 285.87 ns | 285.87 ns | 0.00 ns | 1 ns |
| | supply current | wake, tt | 5.2102 mA | 5.2103 mA | 0.0001 mA | |
| | gain after calibration | wake, ff_hot | 12.3796 dB | 12.3795 dB | 0.0000 dB | 0.05 dB |
| | enable to calibrated IF | wake, ff_hot | 1099.31 ns | 1099.31 ns | 0.00 ns | 1 ns |
| | IF common mode within 10 mV | wake, ff_hot | 259.58 ns | 259.58 ns | 0.00 ns | 1 ns |
| offset ends at 1.375 us, two trimmed windows | offset after trim | offset, tt, sample 1 | 0.3993 mV | 0.3983 mV | 0.0009 mV | 0.1 mV |
| | offset after trim | offset, tt, sample 2 | 0.1179 mV | 0.1201 mV | 0.0022 mV | 0.1 mV |
| | offset before trim, final code | offset, tt, samples 1 and 2 | 2.0810 and 11.4298 mV, codes 33 and 38 | the same | 0 | 0.1 mV |
| conversion ends at 2.655 us, LO-averaged windows | conversion gain | conversion, tt | 13.7722 dB | 13.7720 dB | 0.0002 dB | 0.05 dB |
| | three-point IIP3 | conversion, tt | +3.6945 dBm | +3.6940 dBm | 0.0005 dB | 0.2 dB |
| | gain with the IF displaced | conversion, tt | 13.6443 dB | 13.6437 dB | 0.0006 dB | 0.05 dB |
| | conversion gain | conversion, ss_cold | 14.7581 dB | 14.7581 dB | 0.0000 dB | 0.05 dB |
| | three-point IIP3 | conversion, ss_cold | +3.5108 dBm | +3.4862 dBm | 0.0245 dB | 0.2 dB |
| | gain with the IF displaced | conversion, ss_cold | 14.6013 dB | 14.6004 dB | 0.0008 dB | 0.05 dB |
| | conversion gain | conversion, ff_hot | 12.3652 dB | 12.3651 dB | 0.0002 dB | 0.05 dB |
| | three-point IIP3 | conversion, ff_hot | +3.4531 dBm | +3.4353 dBm | 0.0178 dB | 0.2 dB |
| | gain with the IF displaced | conversion, ff_hot | 12.2632 dB | 12.2627 dB | 0.0005 dB | 0.05 dB |

The wake and offset cuts only end a causal transient earlier, so the samples up to the new end are
those of the long record. Their differences come from the windows alone: the wake's tone window is
one IF period where it was two, and the trimmed offset is the mean of two 20-LO-period windows half
an IF period apart, where the residual RF tone at the IF cancels, in place of one IF period. The
conversion cut moves the gate offset ramps, so its windows start 100 ns after each ramp and 50 ns
after the IF displacement. The offsets read back in the windows then move a little: at ss_cold,
where R_B is highest, the zero window reads 0.40 mV where the long record read 0.07 mV, and the
minus window -99.61 mV against -99.94 mV. The three-point estimate takes the offsets it reads back,
and the IIP3 moves by 0.0245 dB at ss_cold, 0.0178 dB at ff_hot and 0.0005 dB at tt.

## The crossed-comparator fault

With the comparator's inputs crossed, the fault used to fail `wake_time` by three wake records,
which read the record's length (2347.5 ns) at every corner (CI at 3886977). It now fails
`search_decisions`. The fault's own run (`signoff run signoff/cesmix.toml --only faults -j 2` at
5b7247e, which differs from 407ff7a only in the pending list) simulated the patched copy at all three
corners and read every one of the four decisions wrong at each:

| Corner | Clean: IF at the four strobes (mV), wrong decisions | With the fault: IF at the four strobes (mV), wrong decisions |
|---|---|---|
| tt | +19.0, -13.0, -18.8, +13.1; 0 | +19.0, +50.9, -18.8, -50.8; 4 |
| ss_cold | +21.1, -11.7, -20.9, +11.8; 0 | +21.1, +53.8, -20.9, -53.7; 4 |
| ff_hot | +16.5, -13.2, -16.3, +13.3; 0 | +16.5, +46.1, -16.3, -46.0; 4 |

With `--only faults`, signoff also reruns every clean row as the faults' reference, the 12 offset
samples included. We stopped that reference run and the gm-mirror fault's run while the patched
search runs went on, so that run's verdict is FAIL and says nothing of the catch itself. CI at
3886977 spent 919 s on its faults, about what its three fault wakes took alone, so a whole run does
not appear to repeat the clean rows. The clean column comes from `signoff sim signoff/cesmix.toml
search` at the same commit. Whether signoff counts the fault as caught is left to the whole CI run.

## CPU before and after

| Bench and corner | Record before | CPU before | Record after | CPU after | Time points before and after |
|---|---|---|---|---|---|
| wake, tt | 2.4 us | 482 s | 1.85 us | 392 s | 223,525 and 171,925 |
| wake, ff_hot | 2.4 us | 504 s | 1.85 us | 391 s | 223,458 and 171,930 |
| offset, tt, per sample (samples 1 and 2) | 1.6 us | 316 s | 1.375 us | 302 s | 148,750 and 127,640 (mean) |
| conversion, tt | 4.95 us | 586 s | 2.655 us | 334 s | 334,604 and 179,609 |
| conversion, ss_cold | 4.95 us | 570 s | 2.655 us | 330 s | 327,893 and 176,344 |
| conversion, ff_hot | 4.95 us | 647 s | 2.655 us | 311 s | 336,971 and 181,034 |
| crossed-comparator fault, tt | a 2.4 us wake | 482 s | the 1.5 us search, LO held | 30 s | |

The offset samples after the cut ran beside more of the other simulations than the ones before,
and their CPU per time point was about 10% higher. The time points show the cut's share better: 14%
fewer for the offset, 23% for the wake and 46% for the conversion.

## Projection of `make test`

The projection takes the CPU above, times each bench's corners and samples (tt's figure for a corner
that was not run). The first column takes the benches that did not change from the run folders of
the clean-clone run at d71d751. Those seconds are wall time of each run on a machine shared with
other work, and they overstate CPU: the long records cost here 0.67 (wake), 0.71 (conversion) and
0.69 (offset) of their d71d751 seconds. The second column has every bench measured here with
`signoff sim`, the unchanged ones at tt, at commits from 5b7247e to ac40c4a, which change no
circuit or deck that these runs use (cmfb after its fix at 5ff8566).

| Bench or check | Runs | Source | CPU, unchanged from d71d751 | CPU, all measured here |
|---|---:|---|---:|---:|
| offset | 12 samples at tt | 302 s a sample | 3,618 s | 3,618 s |
| wake | 3 corners | 392 s at tt, 391 s at ff_hot | 1,176 s | 1,176 s |
| conversion | 3 corners | every corner | 975 s | 975 s |
| search | 3 corners | every corner | 99 s | 99 s |
| crossed-comparator fault (search) | 3 corners | the patched runs | 99 s | 99 s |
| noise, cmfb and powerdown | 3, 3 and 1 | every run | 55 s | 55 s |
| flow and rtl | 1 each | both | 81 s | 81 s |
| `signoff/core.toml` conversion | 3 corners | 166 s at tt | 1,190 s | 498 s |
| model | 3 corners | 153 s at tt | 650 s | 459 s |
| gm-mirror fault (model) | 3 corners | the model's 153 s at tt | 532 s | 459 s |
| twotone | tt | 173 s | 241 s | 173 s |
| DRC, LVS and extraction of the core, the other faults, build and unit tests | | allowance | 250 s | 250 s |
| total | | | 8,966 s | 7,942 s |

Both are within the 11,000 s aim and the 9,000 s goal.

The wall time follows from the lanes of `make test`. The core's configuration runs in its own lane
on one core, about 500 s of conversions and its layout checks. The mixer's takes the other seven
cores for about 6,600 s of rows, about 950 s if the runs pack well and at most about 1,400 s if the
last wake starts last, then about 200 s of faults, the gm-mirror fault's model runs being the
longest. With the build and the unit tests that is about 1,200 s, and at most about 1,650 s. Both
projections are within the aim, so we took no further lever. The larger maximum step was not
measured. Once the block configurations run, they and the core's queue in at most two one-core
lanes, so the mixer's keeps six cores.

## What was not compared

- The conversion was compared at every corner, the wake at tt and ff_hot, and the offset at tt on
  2 of its 12 samples. The wake at ss_cold was not compared.
- The noise figure is not compared, since no change reaches the noise bench. The two-tone and model
  benches did not change either.
- The search bench replaces no figure of a row. It is a new row of the project's own, checked
  against the sign of the IF at each strobe, and the fault's catch moved to it from `wake_time`.
- No whole `signoff run` or `make test` was made with these changes, so the CPU and wall time above
  are projections. CI's own account, printed by `.ci/run`, decides.

The cmfb bench still gave the comparator a PB pin after the cell lost its port, so ngspice stopped
on the instance and `cmfb_phase_margin` was not measured. The bench now matches the cell (phase
margin 71.7, 68.7 and 74.6 deg at tt, ss_cold and ff_hot, as before).

## Maximum step of 40 ps

The clean-clone `.ci/run` at 9863a3a passed in both configurations but took 1887 s of wall time
and 11,011 s of CPU, over the aims of 1800 s and 11,000 s. It ran the same benches, decks and
circuit as 1a929e6, which took 1445 s and 8545 s. Each bench took about 30% more CPU on this
machine that day (an offset sample 446 s against 346 s), so the work had not grown. We measured the
larger maximum step that the cuts above had left unmeasured, and took it on the five long
transients: offset, wake, conversion, the core's conversion and the model bench's conversion. Every
bench keeps `reltol=1e-4`, every row its corners and the offset rows their 12 samples.

Each "after" run is `signoff sim` of scratch copies of 9863a3a with only the `.tran` line changed,
one ngspice thread a run; each "before" figure is that of the clean-clone CI at 9863a3a, the same
circuit with 20 ps. The offset ran all 12 CI samples at tt, the wake at every corner, the two
conversions at every corner and the model bench at tt.

| Figure | Run | 20 ps | 40 ps | Largest difference | Allowed |
|---|---|---|---|---|---|
| offset after trim, 12 samples | offset, tt | 0.075 to 1.800 mV | 0.074 to 1.800 mV | 0.001 mV | 0.1 mV |
| offset before trim, 12 samples | offset, tt | 0.229 to 6.932 mV | 0.230 to 6.931 mV | 0.001 mV | 0.1 mV |
| final code, 12 samples | offset, tt | 27 to 33 | the same, sample by sample | 0 | |
| gain after calibration | wake, tt, ss_cold, ff_hot | 13.915, 14.494, 12.596 dB | 13.901, 14.479, 12.580 dB | 0.016 dB | 0.05 dB |
| enable to calibrated IF | wake, every corner | 1099.31 ns | 1099.31 ns | 0 | 1 ns |
| IF common mode within 10 mV | wake, ss_cold and ff_hot | 337.35, 360.35 ns | 337.35, 360.35 ns | 0 | 1 ns |
| IF common mode within 10 mV | wake, tt | 320.92 ns | 320.92 ns | 0 | 1 ns |
| conversion gain | conversion, tt, ss_cold, ff_hot | 13.908, 14.495, 12.577 dB | 13.886, 14.471, 12.556 dB | 0.024 dB | 0.05 dB |
| gain with the IF displaced | conversion, every corner | 13.654, 14.154, 12.412 dB | 13.631, 14.131, 12.393 dB | 0.023 dB | 0.05 dB |
| three-point IIP3 | conversion, every corner | +3.66, +3.37, +3.44 dBm | +3.64, +3.39, +3.40 dBm | 0.04 dB | 0.2 dB |
| core's conversion gain | core's conversion, every corner | 13.908, 14.495, 12.577 dB | 13.886, 14.471, 12.555 dB | 0.022 dB | 0.05 dB |
| transistor conversion gain | model bench, tt | 13.921 dB | 13.899 dB | 0.022 dB | 0.05 dB |
| model against transistors | model bench, tt | 0.102 dB | 0.124 dB | 0.022 dB | |

The time points (ngspice's data rows) fall by 12% for the offset (128,835 to 113,866 at sample 1)
and 20% for the conversions (174,556 to 140,323 at tt; the core's 82,179 to 65,660). At 80 ps the
offset took 111,274 at sample 1, only 2% fewer than at 40 ps, since the truncation error then sets
most steps, so we stopped at 40 ps. CPU per run varied by up to 13% between two runs of the same
deck beside the same load here, so the time points are the better measure of the saving. The model
bench at ss_cold and ff_hot and the wake's time points were not compared.
