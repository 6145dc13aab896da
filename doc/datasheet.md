# Cesmix datasheet

Cesmix is a double-balanced active downconversion mixer for a duty-cycled 915 MHz receiver in
SKY130. It takes the RF from a 100 ohm differential source, mixes it with a 913 MHz low-side LO
and gives a 2 MHz IF with 12.6 to 14.5 dB of voltage conversion gain over the corners. Every time EN
rises, the mixer powers up from zero current and trims its own IF offset with a 6-bit
successive-approximation search, and it is calibrated about 1.1 us after EN.

## Design

The RF drives a degenerated common-source pair (96/0.15 um per side) straight from the pins. Its
degeneration is split into two halves, one from each source to a single 3 mA tail, so the tail's
noise reaches both IF outputs alike and cancels between them. The pair's gates are biased from a
replica through 2 kohm, so with the off-chip 20 pF DC blocks they settle with a 40 ns time constant after
each wake. An NMOS quad of four 60/0.15 um switches, drawn common-centroid, commutates the pair's
current at the LO, driven by a DC-coupled CML buffer. Each IF output has a 1.44 kohm poly load to
VDD beside a 640/2 um PMOS source that carries about three quarters of the quad current, and a
common-mode loop holds the IF at 0.69 VDD.

A 6-bit binary current DAC steers unit sinks between IFP and IFN in steps of about 1.9 mV at the
IF and spans about 59 mV either way around mid code (forced codes at tt, `make model-inputs`). A
preamplifier and a StrongARM comparator sample the IF offset on the falling clock edge, and the
search logic `cesmix_cal` decides one bit per clock period. While CMPEN is high, a half-step sink on IFN centres the one-sided result of the
search. After DONE the comparator is off and the code holds until EN falls.

Every bias current is mirrored from IBIAS. While EN is low, the IBIAS pin is switched open, the
mirror gates are held at VSS and the logic is reset, so no block draws current.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V | -40 to 85 C |
| RFP, RFN | in | gate bias set on chip | 100 ohm differential source behind 20 pF DC blocks |
| LOP, LON | in | 913 MHz square, 0.6 Vpp per side around 1.2 V, 100 ps edges | DC-coupled, 50 ohm per side |
| IFP, IFN | out | common mode 0.69 VDD | rated load 1 pF per side and 50 kohm differential |
| IBIAS | in | 20 uA sunk to VSS | draws no current while EN is low |
| EN | in | CMOS, asynchronous | low is power-down and resets the logic |
| CLK | in | 10 MHz, 50% duty cycle, 1 ns edges | clocks the search and strobes the comparator |
| DONE | out | CMOS | high once the search has finished |

TRIM[5:0], CMPEN and CMP run between the logic and the analog blocks and are not pins of the
mixer.

These rules hold for every use:

- The LO must run at its final frequency and swing before EN rises. With the LO static the quad
  stays in one state, and the transconductor's own offset current reaches the IF as DC, is trimmed
  in, and becomes an error of the same size once the LO starts.
- The RF input must be muted from the rising edge of EN until DONE rises, for example by the
  receiver's antenna switch terminating RFP/RFN. The comparator takes single samples, so a signal
  at wake is trimmed in as if it were offset. A residual of -80 dBm available (about 0.6 mV at the
  IF) is allowed, and the offset bench runs with it.
- IBIAS draws nothing while EN is low, so the receiver's bias reference can keep running in
  power-down without adding to the power-down current.

## Calibration timing

| Step | Clock edges after EN | Time after EN |
|---|---|---|
| EN through the two-flop synchroniser | 1st and 2nd | |
| CMPEN high, settling wait | 3rd to 5th | |
| trial bit 5 set | 5th | |
| first strobe | falling edge after the 5th | 450 ns at the earliest |
| IF common mode within 10 mV of its calibrated value | | before the first strobe (row `startup`) |
| bits 5 to 1 kept or dropped, next trial bit set | 6th to 10th | |
| bit 0 kept or dropped, DONE high, CMPEN low | 11th | about 1.1 us at the latest |

EN falling at any point returns the logic to reset at once, and the next rising edge runs a whole
new search.

## Performance

Every deck that reaches the core runs on its capacitance-only extraction, with lobuf, bias, cmfbamp,
trimdac and comparator as schematics with estimated wire loads. Each figure is the worst over the
corners that its row names (tt, ss_cold and ff_hot unless marked) and, for the offset rows, over 12
fixed-seed mismatch samples at tt. Source says whether a figure comes from the extracted core, the
schematic or the model. The figures are from the `signoff run` of `.ci/run` in a clean clone of
commit 87ca277 beside the shared lock, with an empty HOME, which ended in SIGNOFF PASS for both
configurations.

| Row | Limit | Figure | Corner | Source | Bench |
|---|---|---|---|---|---|
| conversion gain | at least 8 dB | 12.56 dB | ff_hot | extracted | conversion |
| IIP3, three-point estimate | at least -6 dBm | +3.39 dBm | ss_cold | extracted | conversion |
| SSB noise figure (estimate from .noise) | at most 18 dB | 13.94 dB | ss_cold | extracted | noise |
| IF offset after trim | at most 8 mV | 1.80 mV | tt, sample 12 | extracted | offset |
| final code inside the DAC | at least 1 code | 27 codes | tt, sample 8 | extracted | offset |
| enable to calibrated IF | at most 1500 ns | 1099.3 ns | every corner | extracted | wake |
| enable to IF common mode within 10 mV | at most 450 ns | 360.4 ns | ff_hot | extracted | wake |
| gain of the whole circuit after calibration, tt | at least 8 dB | 13.90 dB | tt | extracted | wake |
| gain of the whole circuit after calibration | at least 8 dB | 12.58 dB | ff_hot | extracted | wake |
| supply current | at most 9 mA | 5.20 mA | tt | extracted | wake |
| power-down current | at most 5 uA | 0.64 uA | ff_hot | extracted | powerdown |
| CMFB phase margin | at least 45 deg | 70.0 deg | ss_cold | extracted | cmfb |
| model against transistors | at most 1 dB | 0.150 dB | ss_cold | model and extracted | model |
| model's conversion gain (our own row) | at least 8 dB | 12.67 dB | ff_hot | model | model |
| wrong decisions of the search's first two strobes (our own row) | 0 | 0 | every corner | extracted | search |
| RTL testbench | 0 failures | 0 | none | Icarus | rtl |
| reset test | 0 unknown outputs | 0 | none | Icarus | rtl |
| flow violations | 0 | 0 | slow and fast Liberty | flow's routed layout | flow |
| setup slack | at least 0 ns | 26.53 ns | ss_100C_1v60 | flow's routed layout | flow |
| hold slack | at least 0 ns | 0.177 ns | ff_n40C_1v95 | flow's routed layout | flow |
| core's conversion gain (`signoff/core.toml`) | at least 8 dB | 12.55 dB | ff_hot | extracted | conversion of the core |
| two-tone IIP3 (stretch) | at least -4 dBm | -2.57 dBm | tt | extracted | twotone |
| SSB noise figure (stretch) | at most 14 dB | 13.94 dB | ss_cold | extracted | noise |
| IF offset before trim (stretch) | at most 8 mV | 6.93 mV | tt, sample 8 | extracted | offset |

All four planted faults are caught in the same run. With the comparator inputs crossed in `cesmix`,
the search bench counts 4 wrong decisions of 4 at every corner, so `search_decisions` fails. With
one quad drain drawn to the wrong IF output, LVS of the core fails. With the PMOS that feeds the NB
diode of the bias cell at a tenth of its width, the tail current falls, and `model_gain` reads
-0.48 to 5.97 dB over the corners. With the logic keeping the trial bit on CMP low, the RTL
testbench reports 157 failures.

The benches print more than their rows. Per corner, from the same CI run:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| conversion gain, dB | 13.89 | 14.47 | 12.56 |
| gain with each IF output displaced by a DC current, dB | 13.63 (0.145 V) | 14.13 (0.164 V) | 12.39 (0.122 V) |
| three-point IIP3, dBm (gate offset read back within 0.4%) | +3.64 | +3.39 | +3.40 |
| two-tone IIP3 at -30 dBm per tone, dBm | -2.57 | | |
| SSB noise figure, dB | 13.51 | 13.94 | 13.23 |
| IF common mode, V | 1.248 | 1.181 | 1.314 |
| CMFB phase margin, deg, and unity-gain frequency, MHz | 74.0, 4.9 | 70.0, 5.7 | 77.5, 4.1 |
| wake: enable to calibrated IF, ns, and clock edges to DONE | 1099.3, 11 | 1099.3, 11 | 1099.3, 11 |
| wake: IF common mode within 10 mV, ns | 320.9 | 337.4 | 360.4 |
| wake: gain after calibration, dB, and final code | 13.90, 32 | 14.48, 32 | 12.58, 32 |
| wake: residual IF offset after trim without mismatch, mV | 0.79 | 0.81 | 0.74 |
| supply current, mA | 5.20 | 5.05 | 5.29 |
| power-down current, uA | | | 0.64 |

No row asks for the two-tone bench at ss_cold and ff_hot or for the power-down bench at tt and
ss_cold, so CI does not run them there.

At tt the output noise is shared between the PMOS load sources (28.6%), the gm pair with its gate
resistance (25.9%), the degeneration (20.6%), the source (10.3%), the switches (7.8%), the trim DAC
(3.0%), the load resistors (3.0%) and the rest (under 1%). The tail's share is 0.0%, since its
noise reaches both IF outputs alike. At ss_cold the PMOS sources take 31.3%.

The two-tone IIP3 at tt fell from -0.87 dBm with the earlier transconductor (two sinks, PMOS
sources at 640/1 um, CI at 3886977) to -2.57 dBm, while the three-point estimate stayed near
+3.5 dBm. The model, which holds the IF loads' compression, gives -2.68 dBm at tt against
+4.72 dBm for its transconductor alone, so the IF loads set the two-tone intercept. The longer
PMOS load sources moved it: on the schematic at tt, with only their length changed, the twotone
bench gives -2.54 dBm at 640/2 um and -0.45 dBm at 640/1 um (scratch copies of ed34bfe; the
design note "Transconductor: split degeneration for the stretch noise figure" gives the runs).

### Gate resistance of the gm pair

The kit's transistor models carry no gate resistance and the extraction is capacitance only, so
the gm pair's gate resistance is calculated from the drawing by `layout/gate_resistance.py`, with
the sheet and contact resistances of the kit's Magic technology file. Each side is 24 fingers of
4/0.15 um in six units, every finger contacted at both ends through a poly strap with one licon
and one mcon per finger end. A distributed finger fed from both ends counts as Rsh W / (12 L n).
Each strap reaches a metal3 riser through two via1 and one via2, and each unit's riser lands on
its 2 um metal4 input line through four via3. The line counts from the pin to the risers, with
each riser taking an equal share of the current.

| Term, one side | Count | Nominal, ohm | High-end, ohm |
|---|---|---|---|
| poly fingers, Rsh W / (12 L n) | 24 fingers of 4/0.15 um | 4.46 | 5.17 |
| licon on the straps | 48 | 3.17 | 5.25 |
| mcon on the straps | 48 | 0.19 | 0.48 |
| via1 on the straps | 24 | 0.19 | 0.63 |
| via2 on the straps | 12 | 0.28 | 0.67 |
| metal3 risers, from the line to the nearer strap plus half the span to the other | 6 | 0.15 to 0.20 | 0.18 to 0.24 |
| via3 at the line | 24 | 0.14 | 0.33 |
| metal4 line from the pin | 1 | 0.35 to 0.64 | 0.42 to 0.76 |
| total, RFP | | 9.22 | 13.46 |
| total, RFN | | 8.99 | 13.18 |

Poly is 48.2 ohm/sq and a licon on poly 152 ohm at nominal (55.8 ohm/sq and 252 ohm at the
high-end values). RFP is the larger side because its pin sits further along its line. The figure
is at most 10 ohm per side at nominal, and `tests/test_layout.py` checks that and the cut counts
in the GDS. The noise bench carries 13.5 ohm in series with each gate at every corner, the
high-end figure. At tt it costs 0.18 dB of SSB noise figure, 13.51 dB against 13.33 dB with 1 milliohm
(`signoff sim signoff/cesmix.toml noise --corner tt`, and the same with `--at
gate_resistance=0.001`, at c9a8c2a, extracted core).

### Dummies of the quad

The quad has two dummy gates at each end of its diffusion, on VSS. The outer dummy at each end has
all its terminals on VSS. The inner one shares its stripe with the first IFP finger, so the two
inner dummies add 10.3 fF to IFP and nothing to IFN, from the junction and overlap capacitance
of the extracted dummies at tt with the IF at 1.25 V (`layout/dummies.py` at c9a8c2a). That is 1%
of the 1 pF bench load alone on each IF output.

The power-down figure is the current into VDD plus the current that the bench's IBIAS mirror
delivers into the pin, with the logic in d_cosim. The logic's own leakage from the flow's power
report is given beside it and not added: 67.9 nW at ff_n40C_1v95, the flow's fast corner, and 1.27
uW (about 0.67 uA from 1.89 V) at ff_100C_1v95, which is hotter and higher in supply than ff_hot, on
the same routed netlist with OpenSTA's default switching probabilities.

## Model

The behavioural model is fitted at every corner to runs of the extracted core with its real
neighbours (a DC sweep of the RF gate voltage with the IF held by sources, a sweep of the quad's
steering, an .ac at 915 MHz against 1 kHz with the quad held, an .ac and a current sweep of the
IF load, and a short lobuf transient). The conversion gain is (2/pi) c1 R_L with the terms below
added in dB, where R_L is the IF load with the quad held in one state.

These are from the model bench in the same CI run (the model, and the bench's own transistor
conversion on the extracted core with lobuf, bias and cmfbamp). One corner took about 3 min 25 s of
one thread in that run (616 s for the three).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| conversion gain, model, dB | 14.02 | 14.64 | 12.67 |
| conversion gain, the bench's transistor run, dB | 13.90 | 14.49 | 12.57 |
| model against transistors, dB | 0.124 | 0.150 | 0.106 |
| (2/pi) c1 R_L, dB | 15.08 | 15.66 | 14.07 |
| input network, dB | -0.30 | -0.28 | -0.33 |
| gm curvature at 10 mV EMF, dB | -0.0004 | -0.0003 | -0.0004 |
| DP/DN term, dB | -0.017 | -0.014 | -0.018 |
| switching slope, dB | -0.04 | -0.18 | -0.08 |
| load (LO-averaged conductance and pole against R_L), dB | -0.70 | -0.56 | -0.97 |
| c1, mS | 3.619 | 3.515 | 3.730 |
| c3, mA/V^3 | -2.182 | -1.931 | -2.586 |
| switching slope Vs, V | 0.195 | 0.305 | 0.217 |
| LO amplitude (LOBP - LOBN), V | 0.771 | 0.824 | 0.695 |
| R_L,eff, ohm, and IF pole, MHz | 2278, 33.2 | 2550, 27.7 | 1906, 42.6 |

The DP/DN term, from the .ac at 915 MHz against 1 kHz with the quad held, is a loss of under
0.02 dB at every corner. The load term is the larger one, because IFP and IFN are joined through
the switches while the LO crosses.

`make twotone` runs the long records on the model. It fits the model at each corner through the
model bench, then runs the two-tone records over input level, the SFDR in 1 MHz about the IF and
the trim statistics over 2000 fixed seeds. This table is from its run at commit ed34bfe, with the
comparator-alone deck's instance mended as it is now committed (the comparator's eight nodes), on
the extracted core (build/twotone.md). Its model figures equal those above. The noise figure, the
spreads, the comparator's decision noise and the DAC steps come from records of runs at the same
corner, and the rest from the model.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| IIP3 of the transconductor alone (c1 and c3), dBm, model | +4.72 | +5.10 | +4.14 |
| two-tone IIP3 at -30 dBm per tone, with the IF loads' compression, dBm, model | -2.68 | -3.19 | -1.57 |
| IM3 at -30 dBm per tone, 1 and 4 MHz, dBc, model | -54.6 | -53.6 | -56.9 |
| SSB noise figure, noise bench, dB | 13.51 | 13.94 | 13.23 |
| input-referred noise in 1 MHz about the IF, dBm, model | -100.5 | -100.0 | -100.8 |
| SFDR in 1 MHz about the IF, dB, model | 65.2 | 64.6 | 66.1 |
| offset before trim, rms of the offset bench's 12 samples, mV | 3.68 | 3.77 | 3.64 |
| comparator offset alone, mean and sigma of 30 samples, mV | +0.31, 0.68 | +0.27, 0.59 | +0.36, 0.85 |
| noise per decision, comparator and IF, mV rms | 0.25, 0.22 | 0.19, 0.22 | 0.32, 0.20 |
| DAC step at the IF, mean (least, largest), mV, forced codes | 1.93 (1.74, 1.94) | 2.00 (1.78, 2.02) | 1.72 (1.57, 1.73) |
| offset after trim, rms of 2000 seeds, mV, model | 0.99 | 0.92 | 1.12 |
| offset after trim, worst of 2000 seeds, mV, model | 3.31 | 2.94 | 4.18 |
| seeds above 8 mV after trim | 0 | 0 | 0 |
| seeds drawn beyond the simulated samples, of 2000 | 199 | 188 | 260 |
| seeds whose code the decision noise moved, of 2000 | 285 | 246 | 345 |
| least code margin over 2000 seeds | 23 | 23 | 22 |

The worst trimmed offset at every corner is at a seed drawn beyond the simulated samples, so it
is an extrapolation of the Gaussian fits, not a figure of a simulated sample. The worst simulated
sample of `make mismatch` is 4.07 mV (ff_hot sample 12).

Over input levels from -60 to -30 dBm per tone, the IM3 rises 20 dB per 10 dB and the two-tone
IIP3 stays within 0.01 dB of its value at -60 dBm. At -20 dBm it moves by -0.06, -0.11 and
0.00 dB at tt, ss_cold and ff_hot, and at -10 dBm by -0.53, -1.07 and +0.14 dB, where the IF loads
compress further. The model's two-tone
intercept at tt, -2.68 dBm, is within 0.11 dB of the transistor twotone bench's -2.57 dBm, and
7.4 dB below its transconductor alone: the IF loads' compression sets it, which the three-point
estimate cannot see.

## Logic

| Figure | Result |
|---|---|
| RTL testbench failures | 0 of 7551 checks |
| unknown output samples in the reset test | 0 of 4602 |
| flow violations (routing DRC, antenna, max slew, capacitance and fanout) | 0 |
| worst setup slack | 26.529 ns at ss_100C_1v60 (28.527 ns at ff_n40C_1v95) |
| worst hold slack | 0.177 ns at ff_n40C_1v95 (0.785 ns at ss_100C_1v60) |
| cells without well taps, and their area | 81 (20 flops), 1027.2 um² |

These are from the rtl and flow benches of the same CI run, which run once with no analog corner.
The first two rows come from Icarus with the behavioural model of the analog, the others from the
flow's routed layout with its own extraction. Both Liberty corners read the same parasitics,
because the platform has one typical RC extraction (its `rcx_patterns.rules` and layer RC table)
and no slow or fast interconnect corner. The slacks therefore hold the cell corners only.

## Crossings

`make crossings` runs each block's shortest bench at the crossings of the specification's ranges
that the locked corners leave out. This run was at commit ed34bfe, with no uncommitted changes, on
the extracted core (build/crossings.md), with the 20 ps maximum step that the long transients had
then; at the locked corners the 40 ps step of 87ca277 moved the same figures by at most 0.04 dB. Every row holds there. The stretch noise figure is met at
two crossings and missed by 0.03 dB at the third (fast, 1.89 V, 85 C, high passives), where the
PMOS load sources give 31% of the output noise; it stands in `signoff/pending` as a figure not met.

| Figure | ss, 1.71 V, -40 C, low passives | ff, 1.71 V, 85 C | ff, 1.89 V, 85 C, high passives |
|---|---|---|---|
| conversion gain, dB | 13.94 | 12.70 | 13.24 |
| three-point IIP3, dBm | +2.45 | +4.03 | +5.00 |
| SSB noise figure, estimate from .noise, dB | 13.21 | 13.93 | 14.03 |
| CMFB phase margin, deg, and unity-gain frequency, MHz | 76.6, 4.82 | 75.6, 4.22 | 71.4, 4.86 |
| wake: enable to calibrated IF, ns | 1099.3 | 1099.3 | 1099.3 |
| wake: IF common mode settled within 10 mV, ns | 398.7 | 352.7 | 311.1 |
| wake: gain after calibration, dB, and final code | 13.95, 32 | 12.71, 32 | 13.25, 32 |
| supply current, mA | 5.02 | 5.20 | 5.33 |
| power-down current, uA | 0.0004 | 0.457 | 0.635 |

The slowest start-up is at the slow, cold crossing with low passives: 398.7 ns, 51 ns inside the
450 ns of the `startup` row, against 337.4 ns at ss_cold.

## Mismatch

`make mismatch` runs the offset bench's 12 fixed-seed samples at every corner. This run was at
commit ed34bfe, with no uncommitted changes, on the extracted core (build/mismatch.md), with the
offset bench's 20 ps maximum step of that commit. Its tt samples equal those of CI at 1a929e6 to
the last digit, and those of CI at 87ca277 (40 ps) within 0.001 mV. Every trimmed offset is within 8 mV
(worst 4.07 mV, ff_hot sample 12) and every final code is at least 27 codes inside the DAC. Before
trim every sample is within the stretch row's 8 mV (worst 7.47 mV, ss_cold sample 8); that row is
judged at tt only, where the worst is 6.93 mV.

| Sample | tt trimmed, mV | tt untrimmed, mV | tt code | ss_cold trimmed, mV | ss_cold untrimmed, mV | ss_cold code | ff_hot trimmed, mV | ff_hot untrimmed, mV | ff_hot code |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.075 | 5.604 | 29 | 1.450 | 5.247 | 30 | 1.062 | 5.967 | 29 |
| 2 | 0.627 | 1.191 | 32 | 0.109 | 0.534 | 32 | 0.624 | 1.573 | 33 |
| 3 | 0.267 | 1.050 | 31 | 0.378 | 1.052 | 31 | 1.399 | 0.928 | 32 |
| 4 | 0.174 | 2.568 | 33 | 0.658 | 3.138 | 33 | 1.756 | 2.101 | 34 |
| 5 | 0.323 | 0.229 | 32 | 0.070 | 0.467 | 32 | 0.365 | 0.139 | 32 |
| 6 | 0.633 | 3.830 | 30 | 0.283 | 3.607 | 30 | 0.676 | 3.946 | 29 |
| 7 | 0.475 | 3.243 | 30 | 0.198 | 3.088 | 30 | 0.619 | 3.133 | 30 |
| 8 | 1.536 | 6.932 | 27 | 1.219 | 7.466 | 27 | 1.012 | 6.604 | 27 |
| 9 | 0.734 | 4.305 | 30 | 0.661 | 4.444 | 30 | 0.974 | 4.126 | 30 |
| 10 | 0.160 | 2.678 | 33 | 0.517 | 3.078 | 33 | 0.243 | 2.507 | 33 |
| 11 | 0.574 | 4.607 | 29 | 0.433 | 4.911 | 29 | 0.146 | 4.476 | 29 |
| 12 | 1.800 | 1.284 | 32 | 0.893 | 0.412 | 32 | 4.070 | 1.834 | 33 |

The code column is the final code; mid scale is 32, and the code margin of the `trim_range` row is
the distance to the nearer end.

## Curves

![Conversion gain and IIP3 over the corners](gain_iip3.png)

The conversion gain and three-point IIP3 of the conversion bench on the extracted core, with the
model's gain beside the measured gain, from the CI run at 87ca277.

![Two-tone spectrum](twotone_spectrum.png)

The differential IF of the twotone bench at tt (transistors, extracted core) over its 1 us
record, with two tones of -30 dBm available each. The IM3 products at 1 and 4 MHz sit 54.9 and
55.1 dB below the tones.

![Noise contributions](noise_shares.png)

The share of each group of noise generators in the output noise at 2 MHz, from the noise bench at
tt (an estimate from .noise with the quad held at each LO state). Groups under 0.5% are left out;
the tail's share is 0.0%.

![Wake](wake.png)

A wake at tt with no mismatch, EN just after a clock edge. The IF common mode starts at VDD,
falls to about 0.25 V while the tail turns on ahead of the PMOS sources, and is back within 10 mV
by 321 ns. The search starts from mid code at the 5th clock edge, and DONE rises on the 11th. The
RF tone is switched on 1.3 us into the record.

![Drawn core](core_layout.png)

The drawn core (gm, quad and IF load, 151 by 161 um, 24,323 um² as the core's sign-off prints
it), drawn by `layout/plot.py` from the GDS that `make layout` wrote at 8a31f98. `layout/core.tcl`
has not changed since, and the CI run at 87ca277 drew the same area.

The spectrum, noise and wake plots are drawn by `doc/plots.py` from the records that the record
targets of `make -j 3 datasheet` kept from the tt runs of twotone, noise and wake in the clean
clone of 87ca277 after its CI run (extracted core). Their figures equal those of the tables above:
two-tone IIP3 -2.57 dBm, noise figure 13.51 dB, IF common mode settled at 320.9 ns and DONE at
1099.3 ns.

## Not met or not run

Every row and stretch row is met in the CI run at 87ca277, which took 1600 s of wall time and
9467 s of CPU, inside the aims of 1800 s and 11,000 s. These are open:

- The stretch noise figure is met by 0.06 dB at ss_cold and missed by 0.03 dB (14.03 dB) at the
  crossing ff, 1.89 V, 85 C, high passives, outside the locked corners; `signoff/pending` lists
  it. The PMOS load sources give the largest share of the output noise at both (31%).
- The gm pair's gate resistance is 9.22 ohm per side at the kit's nominal sheet and contact
  values and 13.46 ohm at its high-end values. The noise bench carries the high-end figure.
- The quad's dummies load IFP with 10.3 fF and IFN with nothing.
- Not run: density and antenna checks of the core, wire resistance in its extraction, KLayout DRC
  and LVS of the flow's GDS, and any layout of lobuf, bias, cmfbamp, trimdac and comparator.
