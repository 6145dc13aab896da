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
commit 1a929e6 beside the shared lock, with an empty HOME, which ended in SIGNOFF PASS for both
configurations.

| Row | Limit | Figure | Corner | Source | Bench |
|---|---|---|---|---|---|
| conversion gain | at least 8 dB | 12.58 dB | ff_hot | extracted | conversion |
| IIP3, three-point estimate | at least -6 dBm | +3.37 dBm | ss_cold | extracted | conversion |
| SSB noise figure (estimate from .noise) | at most 18 dB | 13.94 dB | ss_cold | extracted | noise |
| IF offset after trim | at most 8 mV | 1.80 mV | tt, sample 12 | extracted | offset |
| final code inside the DAC | at least 1 code | 27 codes | tt, sample 8 | extracted | offset |
| enable to calibrated IF | at most 1500 ns | 1099.3 ns | every corner | extracted | wake |
| enable to IF common mode within 10 mV | at most 450 ns | 360.4 ns | ff_hot | extracted | wake |
| gain of the whole circuit after calibration, tt | at least 8 dB | 13.92 dB | tt | extracted | wake |
| gain of the whole circuit after calibration | at least 8 dB | 12.60 dB | ff_hot | extracted | wake |
| supply current | at most 9 mA | 5.20 mA | tt | extracted | wake |
| power-down current | at most 5 uA | 0.64 uA | ff_hot | extracted | powerdown |
| CMFB phase margin | at least 45 deg | 70.0 deg | ss_cold | extracted | cmfb |
| model against transistors | at most 1 dB | 0.126 dB | ss_cold | model and extracted | model |
| model's conversion gain (our own row) | at least 8 dB | 12.67 dB | ff_hot | model | model |
| wrong decisions of the search's first two strobes (our own row) | 0 | 0 | every corner | extracted | search |
| RTL testbench | 0 failures | 0 | none | Icarus | rtl |
| reset test | 0 unknown outputs | 0 | none | Icarus | rtl |
| flow violations | 0 | 0 | slow and fast Liberty | flow's routed layout | flow |
| setup slack | at least 0 ns | 26.53 ns | ss_100C_1v60 | flow's routed layout | flow |
| hold slack | at least 0 ns | 0.177 ns | ff_n40C_1v95 | flow's routed layout | flow |
| core's conversion gain (`signoff/core.toml`) | at least 8 dB | 12.58 dB | ff_hot | extracted | conversion of the core |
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
| conversion gain, dB | 13.91 | 14.50 | 12.58 |
| gain with each IF output displaced by a DC current, dB | 13.65 (0.145 V) | 14.15 (0.164 V) | 12.41 (0.122 V) |
| three-point IIP3, dBm (gate offset read back within 0.4%) | +3.66 | +3.37 | +3.44 |
| two-tone IIP3 at -30 dBm per tone, dBm | -2.57 | | |
| SSB noise figure, dB | 13.51 | 13.94 | 13.23 |
| IF common mode, V | 1.248 | 1.181 | 1.314 |
| CMFB phase margin, deg, and unity-gain frequency, MHz | 74.0, 4.9 | 70.0, 5.7 | 77.5, 4.1 |
| wake: enable to calibrated IF, ns, and clock edges to DONE | 1099.3, 11 | 1099.3, 11 | 1099.3, 11 |
| wake: IF common mode within 10 mV, ns | 320.9 | 337.4 | 360.4 |
| wake: gain after calibration, dB, and final code | 13.92, 32 | 14.49, 32 | 12.60, 32 |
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
+4.72 dBm for its transconductor alone, so the IF loads set the two-tone intercept. No run has
traced which change to the loads moved it.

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
conversion on the extracted core with lobuf, bias and cmfbamp). One corner takes about 2 min 40 s of
one thread.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| conversion gain, model, dB | 14.02 | 14.64 | 12.67 |
| conversion gain, the bench's transistor run, dB | 13.92 | 14.51 | 12.59 |
| model against transistors, dB | 0.102 | 0.126 | 0.084 |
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
model bench, then runs the two-tone records over input level, the SFDR and the trim statistics over
2000 fixed seeds. This table is from its run in a worktree whose model, benches and circuits are
those of commit ad2cd31, which took 6 min 52 s, and whose model figures equal those above. Every
figure comes from the model.

| Figure (model) | tt | ss_cold | ff_hot |
|---|---|---|---|
| two-tone IIP3 at -30 dBm per tone, dBm | -0.44 | -0.93 | -0.04 |
| IIP3 of the transconductor alone (c1 and c3), dBm | +4.50 | +4.98 | +4.17 |
| IM3 at -30 dBm per tone, 1 and 4 MHz, dBc | -59.1 | -58.1 | -59.9 |
| input-referred noise in pi/2 of the IF pole, dBm | -81.2 | -81.3 | -80.7 |
| SFDR, dB | 53.8 | 53.6 | 53.8 |
| offset before trim, rms of 2000 seeds, mV | 5.02 | 5.42 | 4.57 |
| offset after trim, rms and worst of 2000 seeds, mV | 1.19, 3.81 | 1.21, 4.09 | 1.17, 4.05 |
| seeds above 8 mV after trim | 0 | 0 | 0 |
| least code margin over 2000 seeds | 19 | 18 | 20 |

Over input levels from -60 to -20 dBm per tone, the IM3 rises 20 dB per 10 dB and the two-tone
IIP3 stays within 0.03 dB of its value at -60 dBm. At -10 dBm it moves by up to +0.31 dB, where the
cubic fitted to the IF loads over plus or minus 130 uA understates their compression. The model's
two-tone intercept comes within 0.5 dB of the transistor twotone bench at tt only because it holds
the IF loads' compression, which the three-point estimate cannot see.

Four inputs of these records are typed in, not fitted. The SSB noise figure is the noise bench's
figure of CI at db76b22. The pre-trim offset spread is the rms of the untrimmed samples of
`make mismatch` at 510dd9b (at tt, the rms of both corners' 24 samples, since no tt set is
recorded). The comparator's spread referred to the IF is the rms of that run's trimmed samples
less the half-step quantisation, so it lumps the comparator, DNL, kickback and the chopped gm
offset together. The DAC step is 1.85 mV at every corner, from the design note "Trim step smaller
than planned" (schematic, tt). No IF channel bandwidth is specified, so the SFDR takes pi/2 of the
model's IF pole as the noise bandwidth.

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
that the locked corners leave out. This run was at commit 510dd9b, with no uncommitted changes,
on the extracted core. Every row holds there. The stretch noise figure is missed at all three, as
at the corners.

| Figure | ss, 1.71 V, -40 C, low passives | ff, 1.71 V, 85 C | ff, 1.89 V, 85 C, high passives |
|---|---|---|---|
| conversion gain, dB | 14.02 | 12.60 | 13.15 |
| three-point IIP3, dBm | +1.98 | +4.76 | +4.70 |
| SSB noise figure, dB | 14.80 | 15.78 | 16.15 |
| CMFB phase margin, deg, and unity-gain frequency, MHz | 73.6, 6.7 | 73.0, 5.7 | 70.2, 6.0 |
| wake: enable to calibrated IF, ns | 1099.3 | 1099.3 | 1099.3 |
| wake: IF common mode settled within 10 mV, ns | 273.8 | 291.4 | 279.3 |
| wake: gain after calibration, dB, and final code | 14.02, 32 | 12.61, 32 | 13.15, 32 |
| supply current, mA | 5.03 | 5.21 | 5.34 |
| power-down current, uA | 0.0003 | 0.455 | 0.634 |

## Mismatch

`make mismatch` runs the offset bench's 12 fixed-seed samples at ss_cold and ff_hot. This run was
at commit 510dd9b, with no uncommitted changes, on the extracted core. Every trimmed offset is
within 8 mV (worst 2.62 mV, ff_hot sample 6) and every final code is at least 25 codes inside the
DAC. Before trim, three samples are above the stretch row's 8 mV (ss_cold samples 2 and 8,
ff_hot sample 2). The extraction changes the draw of each sample, so these samples are not those
of the schematic run.

| Sample | ss_cold trimmed, mV | ss_cold untrimmed, mV | ss_cold code margin | ff_hot trimmed, mV | ff_hot untrimmed, mV | ff_hot code margin |
|---|---|---|---|---|---|---|
| 1 | 1.126 | 3.719 | 30 | 0.239 | 0.747 | 31 |
| 2 | 0.572 | 12.614 | 25 | 0.101 | 10.322 | 25 |
| 3 | 0.819 | 2.253 | 30 | 0.533 | 2.130 | 30 |
| 4 | 0.695 | 0.206 | 31 | 1.061 | 1.730 | 31 |
| 5 | 1.853 | 5.311 | 28 | 1.220 | 6.732 | 27 |
| 6 | 2.030 | 2.602 | 31 | 2.618 | 1.397 | 31 |
| 7 | 0.244 | 6.579 | 28 | 0.433 | 2.130 | 30 |
| 8 | 1.885 | 8.311 | 26 | 1.674 | 7.254 | 26 |
| 9 | 0.619 | 6.051 | 28 | 0.046 | 5.885 | 28 |
| 10 | 1.454 | 0.196 | 31 | 0.013 | 0.522 | 31 |
| 11 | 0.191 | 0.717 | 31 | 1.499 | 1.995 | 31 |
| 12 | 0.724 | 0.185 | 31 | 0.829 | 0.337 | 31 |

## Curves

![Conversion gain and IIP3 over the corners](gain_iip3.png)

The conversion gain and three-point IIP3 of the conversion bench on the extracted core, with the
model's gain beside the measured gain, from the CI run at 3886977.

![Two-tone spectrum](twotone_spectrum.png)

The differential IF of the twotone bench at tt (transistors, extracted core) over its 1 us
record, with two tones of -30 dBm available each. The IM3 products at 1 and 4 MHz sit 58 dB
below the tones.

![Noise contributions](noise_shares.png)

The share of each group of noise generators in the output noise at 2 MHz, from the noise bench at
tt (an estimate from .noise with the quad held at each LO state).

![Wake](wake.png)

A wake at tt with no mismatch, EN just after a clock edge. The IF common mode starts at VDD,
dips while the sinks turn on ahead of the PMOS sources, and is back within 10 mV by 286 ns. The
search starts from mid code at the 5th clock edge, and DONE rises on the 11th. The RF tone is
switched on 1.3 us into the record.

![Drawn core](core_layout.png)

The drawn core (gm, quad and IF load, 21,057 um²), from the GDS that `make layout` writes.

The spectrum, noise and wake plots are drawn by `doc/plots.py` from the records that the record
targets of `make datasheet` kept from the tt runs of twotone, noise and wake at commit 0193fa1
(extracted core). The noise figure of that run is 15.48 dB and the wake's figures equal those of the table
above.

## Not met or not run

Every row and stretch row is met in the CI run at 1a929e6, which took 1445 s of wall time and
8545 s of CPU, inside the aims of 1800 s and 11,000 s. These are open:

- The stretch noise figure is met by 0.06 dB at ss_cold. The PMOS load sources give the largest
  share of the output noise there (31%).
- The gm pair's gate resistance is 9.22 ohm per side at the kit's nominal sheet and contact
  values and 13.46 ohm at its high-end values. The noise bench carries the high-end figure.
- The quad's dummies load IFP with 10.3 fF and IFN with nothing.
- Not run: density and antenna checks of the core, wire resistance in its extraction, KLayout DRC
  and LVS of the flow's GDS, and any layout of lobuf, bias, cmfbamp, trimdac and comparator.
