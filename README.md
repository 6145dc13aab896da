# Cesmix

Cesmix is a self-calibrating double-balanced downconversion mixer for a duty-cycled 915 MHz receiver
in SKY130. A transconductor with split degeneration drives an NMOS switching quad from a DC-coupled CML LO buffer
(913 MHz, low side), and resistive IF loads with PMOS current sources under common-mode feedback give
a 2 MHz IF. On every rising edge of EN the mixer powers up and a 6-bit successive-approximation search
trims a current DAC until a comparator at the IF outputs sees no differential offset.

```
  RFP/RFN (50 ohm, 20 pF DC block)            LOP/LON (50 ohm, DC-coupled)
        |                                            |
  +-----v------+  DP/DN  +-----------+  LOBP/LOBN  +-v------+
  |  gm        |-------->|  quad     |<------------| lobuf  |
  +------------+         +-----+-----+             +--------+
                               | IFP/IFN
   bias (IBIAS, EN)      +-----v-----+  PG   +---------+
   NB/PB to every block  |  ifload   |<------| cmfbamp |<-- CMS
                         +--+-----+--+       +---------+
                            |     |
               trimdac <----+     +----> comparator --CMP--> cesmix_cal --DONE
                  ^                                             |
                  +------------------- TRIM[5:0], CMPEN <-------+
```

## Results

Every row of the specification is met at every corner that it names, with the core (gm, quad and
IF load) drawn and extracted. The figures are the worst over the row's corners (tt, ss_cold and
ff_hot) and, for the offset rows, over 12 fixed-seed mismatch samples at tt. They come from the
`.ci/run` of commit 87ca277 in a clean clone beside the shared lock with an empty HOME, which ended
in SIGNOFF PASS for both configurations. "Extracted" means the core's capacitance-only extraction
with lobuf, bias, cmfbamp, trimdac and comparator as schematics with estimated wire loads.

| Row | Limit | Worst figure | Corner | Source | Run |
|---|---|---|---|---|---|
| conversion gain | at least 8 dB | 12.56 dB | ff_hot | extracted | conversion |
| IIP3, three-point estimate | at least -6 dBm | +3.39 dBm | ss_cold | extracted | conversion |
| SSB noise figure, estimate from .noise | at most 18 dB | 13.94 dB | ss_cold | extracted | noise |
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
| model's conversion gain (own row) | at least 8 dB | 12.67 dB | ff_hot | model | model |
| wrong decisions of the search's first two strobes (own row) | 0 | 0 | every corner | extracted | search |
| RTL testbench failures | 0 | 0 | none | Icarus | rtl |
| unknown outputs in the reset test | 0 | 0 | none | Icarus | rtl |
| flow violations | 0 | 0 | slow and fast Liberty | flow's routed layout | flow |
| setup slack | at least 0 ns | 26.53 ns | ss_100C_1v60 | flow's routed layout | flow |
| hold slack | at least 0 ns | 0.177 ns | ff_n40C_1v95 | flow's routed layout | flow |
| core's conversion gain (`signoff/core.toml`) | at least 8 dB | 12.55 dB | ff_hot | extracted | conversion of the core |
| two-tone IIP3 (stretch) | at least -4 dBm | -2.57 dBm | tt | extracted | twotone |
| SSB noise figure (stretch) | at most 14 dB | 13.94 dB | ss_cold | extracted | noise |
| IF offset before trim (stretch) | at most 8 mV | 6.93 mV | tt, sample 8 | extracted | offset |

The core passes DRC (Magic and KLayout) and LVS in the same run, and all four planted faults are
caught: the crossed comparator inputs by `search_decisions` (4 wrong decisions at every corner),
the NB copy mirror of the bias cell at a tenth of its width by `model_gain` (-0.48 to 5.97 dB over
the corners), one quad drain on the wrong IF output by LVS, and the logic keeping the trial bit on
CMP low by the RTL testbench (157 failures). `doc/datasheet.md` holds the figures of each bench by
corner, the model's long records, the crossings and mismatch records, and the main curves.

### CI time

That run took 1600 s of wall time on 8 cores, against an aim of 1800 s, and 9467 s of CPU summed
over every child process (the shell's `times`), against 11,000 s. `make test` runs the mixer's
configuration with `-j 7` and the core's with `-j 1`. The table gives the seconds of each bench
and check, from the creation and last write of each run's log (`benches/cpu_table.py` over the run
folders of that run). Each simulation has one thread, so this is close to its CPU time; the
"faults" rows span the faults' own runs, which are also listed apart, so the sum overstates.

| Configuration | Bench or check | Runs | Seconds |
|---|---|---:|---:|
| cesmix | spec/offset | 12 | 4560 |
| cesmix | spec/wake | 3 | 1493 |
| cesmix | spec/conversion | 3 | 1190 |
| core | spec/conversion | 3 | 653 |
| cesmix | spec/model | 3 | 616 |
| cesmix | faults/gm_mirror/run/spec/model | 3 | 429 |
| cesmix | faults | 3 | 361 |
| cesmix | spec/twotone | 1 | 238 |
| cesmix | spec/search | 3 | 122 |
| cesmix | faults/crossed_comparator/run/spec/search | 3 | 114 |
| cesmix | spec/flow | 1 | 63 |
| cesmix | spec/powerdown | 1 | 33 |
| cesmix | spec/noise | 3 | 25 |
| core | drc | 1 | 13 |
| core | faults | 1 | 8 |
| cesmix | spec/cmfb | 3 | 4 |
| core | cells | 1 | 4 |
| core | faults/quad_drain/run/cells | 1 | 4 |
| cesmix | cells | 1 | 3 |
| cesmix | faults/crossed_comparator/run/cells | 1 | 3 |
| cesmix | faults/gm_mirror/run/cells | 1 | 3 |
| cesmix | faults/logic_keep_bit/run/spec/rtl | 1 | 0 |
| cesmix | spec/rtl | 1 | 0 |
| all | | 54 | 9939 |

The same benches took 1887 s and 11,011 s in the clean-clone CI at 9863a3a, over both aims, and
1445 s and 8545 s at 1a929e6 on an earlier day. With the same decks, each bench took about 30%
more CPU at 9863a3a than at 1a929e6. The five long transients then took a 40 ps maximum step in place of 20 ps,
which cut their time points by 12% (offset) to 20% (conversion) and moved no figure by more than
0.04 dB or 0.001 mV (design note "CI records cut to the windows they read").

The offset bench's 12 samples take almost half of the CPU. The records of the long benches are cut
to the windows that their post scripts read, and the crossed-comparator fault runs the short search
bench instead of three wake records. The design note "CI records cut to the windows they read"
compares each cut with the figure it replaced on the same circuit.

### Not met or not built

`signoff/pending` lists every figure that is not met and every part of the specification that is
not built, and CI prints it. Every row and stretch row is met at the locked corners. Two items
are open: lobuf, cmfbamp, bias, trimdac and comparator are not drawn yet, and the stretch noise
figure is 14.03 dB, 0.03 dB over its 14 dB, at one crossing outside the locked corners (fast,
1.89 V, 85 C, high passives; `make crossings` at ed34bfe).

## Design

The transconductor is a differential common-source pair (96/0.15 um per side) whose degeneration
is split into two halves, one from each source to a single 3 mA tail at the centre. The tail's
noise then reaches both sources alike and cancels at the IF, while the differential half-circuit
keeps its gm Rs of about 1 per side. The gates are biased from a replica through 2 kohm, a time
constant of 40 ns with the 20 pF DC blocks, and the replica copies the drop of R_deg/2 with its
own resistor. The replica runs at 0.38 mA, because at every wake it must charge both DC blocks
from zero before the first trial bit. The quad is four 60/0.15 um switches driven by a one-stage
CML buffer. The IF loads are 1.44 kohm poly resistors to VDD, each drawn as two series halves,
beside PMOS sources (640/2 um) that carry about three quarters of the quad current. The long
channel gives the sources a larger overdrive and less noise current for the same current. The
common-mode loop sets the IF common mode to 0.69 VDD. Its amplifier pulls PG down at wake through
a start-up boost of up to 400 uA, because the longer sources doubled the load on PG.

The trim DAC steers binary-weighted unit sinks between IFP and IFN in steps of about 1.9 mV at
the IF. While CMPEN is high a half-step sink on IFN centres the one-sided result of the search.
The comparator is a resistively loaded preamplifier, sized by hand for a gain near 8, ahead of a
StrongARM, whose outputs drive a NOR latch that is held reset while CMPEN is low. The logic waits
two clock periods after its synchroniser, then decides one bit per clock period, and DONE rises on
the 11th rising clock edge after EN.

Every bias current is mirrored from IBIAS. While EN is low, a switch in series with the IBIAS pin
opens and the mirror gates are held at VSS, so the pin draws no current and every block is off.

## Drawn core

The core (gm, quad and IF load) is drawn by `layout/core.tcl`, a Magic script that places the
kit's device generators and joins them with rectangles and vias. The matching is drawn as follows:

- The quad is one diffusion of 28 fingers, 24 active between two dummy gates at each end at the
  quad's own pitch, so no active finger is an edge finger. The right half mirrors the left, so
  every switch has its centroid in the middle. The dummies are declared in `quad.sch`, so LVS
  matches them. The inner dummy at each end shares its stripe with IFP, so the dummies load IFP
  and not IFN (the datasheet gives the capacitance).
- The gm pair is two rows of units of four 4 um fingers, ABBAAB above BAABBA, with a dummy unit at
  each end of each row. Every finger is contacted at both ends through a poly strap with its own
  contacts, which sets the calculated gate resistance (`layout/gate_resistance.py`).
- The tail is two rows of 30 fingers with their drains facing each other across one metal2 plate
  and a dummy gate at each end. The four R_deg/2 units stand in one array in PNNP order.
- Each R_L is two series halves, and the halves of IFP and IFN sit in ABBA order between dummies.
  The PMOS sources are two rows, with the drains of both sides in ABBA order across each.
- The DP/DN and IF tracks over the quad run past both LO risers, so each LO line crosses all four,
  and a VSS shield on metal3 stands between the LO risers and the DP/DN and IF risers. IFP and
  IFN rise 34.6 um each between their vias.
- Every cut on a DC path is an array, sized for at most half the rating in the kit's technology
  LEF at the ff_hot operating point (`tests/test_layout.py`).
- The tail, pair, quad and load guard rings are strapped to the VSS columns on both sides, and the
  PMOS ring runs up to the VDD rail on both sides. There is one substrate ground.

![Drawn core](doc/core_layout.png)

`layout/plot.py` draws the picture above from the GDS that `make layout` writes, and
`layout/couplings.py` prints the eight LO couplings from an extraction of its own. The core takes
24,323 um² and the extraction adds 1,917 fF of wiring capacitance, as printed by the `signoff run
signoff/core.toml` of the CI run at 87ca277.

These checks of the drawn core passed in the CI runs at 1a929e6 and 87ca277, whose layout scripts
are the same, and the couplings are as `layout/couplings.py` printed them on the GDS of 1a929e6:

- The four switches of the quad have equal drain and source areas within 5% in the extracted
  netlist, and the four dummies sit at the ends (`tests/test_layout.py`).
- Every cut array on a DC path carries at most half the rating of its layer in the kit's
  technology LEF at the branch currents of an ff_hot operating point that the test runs. The LEF
  gives licon no rating, so that check stays in as a listed miss.
- The gm pair's gate resistance is 9.22 ohm (RFP) and 8.99 ohm (RFN) by calculation at the kit's
  nominal values, and 13.46 and 13.18 ohm at its high-end values. The noise bench carries 13.5 ohm
  per side, which costs 0.18 dB of noise figure at tt. The datasheet gives the calculation.

| LO coupling, fF | DP | DN | IFP | IFN |
|---|---|---|---|---|
| from LOBP | 1.359 | 1.556 | 1.508 | 1.404 |
| from LOBN | 1.303 | 1.619 | 1.440 | 1.375 |
| difference | +0.056 | -0.063 | +0.068 | +0.029 |

What the layout leaves open:

- The DP and DN risers are not mirror images and differ in length, because the quad's tracks
  are stacked on one side of the axis.
- The quad's inner dummies share their stripes with IFP at both ends, so they load IFP with
  10.3 fF and IFN with nothing.
- The extraction is capacitance only. Wire resistance is not extracted, and the gm pair's gate
  resistance is a calculation that the noise bench carries as a resistor.
- Density and antenna rules are not run on the core.
- lobuf, bias, cmfbamp, trimdac and comparator are not drawn. They run as schematics with
  estimated wire loads on the nets outside the core (`spice/cesmix.spice`).

## Schematics

The eight leaf cells in `xschem/` are drawn with wires. Signal flows left to right, VDD is at the
top and VSS at the bottom, and the differential halves are mirrored. In six cells the size reason
of each device stands beside it. In the comparator and the trim DAC it stands beside each group
of devices that share one size (a latch pair, a row of unit sinks). gm, quad and ifload are
placed as `layout/core.tcl` places them, so the schematic and the layout read alike. The larger
cells are drawn as wired groups whose bias and control nets are joined by labels. The trim DAC is
a regular array that `xschem/cal_cells.py` types out, and its output says so. The comparator is
drawn by hand.

When the schematics were redrawn (commit da4ede7), netgen compared each new netlist with the one
before it. All eight cells matched uniquely with equivalent pins and identical device parameters.
The only change is that the PMOS devices of the comparator and the trim DAC now have their source
on the upper node, which changes nothing at nf = 1. The cmfb and conversion benches at tt printed
the same figures as before.

## Model

The behavioural model in `model/` is fitted at every corner by the command bench `model` to runs
of the extracted core with lobuf, bias and cmfbamp as schematics. The transconductor is a cubic
in the differential gate voltage, fitted to a DC sweep with the IF outputs held by sources. The
quad steers as tanh((LOBP - LOBN) / Vs), with Vs fitted to a steering sweep, driven by the LOBP/LOBN
waveform of a short lobuf transient. The RF term at DP/DN comes from an .ac at 915 MHz against
1 kHz with the quad held. The IF load is the IF conductance swept across the LO crossing and
averaged over the LO waveform, because the held-state .ac misses the crossing, where IFP and IFN
are joined through the switches. The IF capacitance comes from an .ac and the loads' compression
from a sweep of the IF current. The bench runs one transistor conversion of its own and prints
the model's error against it, with each term of the gain apart.

`make twotone` runs the two-tone records over input level, the SFDR in 1 MHz about the IF and
the trim statistics over 2000 fixed seeds on the model at each corner, and writes
build/twotone.md. It types in no circuit figure. Each comes from a record of runs at the corner
it models, under build/model_inputs, and the loader refuses a record of another corner:

| Figure | Run | Written by |
|---|---|---|
| SSB noise figure | the noise bench at the corner | `make model-inputs` |
| offset before trim | the offset rows' 12 mismatch samples at the corner | `make mismatch` |
| comparator offset, mean and sigma | `benches/model_comparator.sp`, the comparator alone, 30 seeded samples | `make model-inputs` |
| comparator noise per decision | the same deck, a `.noise` run of the preamplifier | `make model-inputs` |
| DAC code-to-offset table | `benches/model_dac.sp`, every code forced, CMPEN low and high | `make model-inputs` |

Every strobe of the modelled search adds its own noise to a static comparator offset, and the
search runs on the simulated DAC table, so a wrong decision or a missing code shows in the
residual. A seed drawn beyond every simulated sample is counted and marked as an extrapolation of
the Gaussian fit. The design note "Circuit figures of the model's long records" gives the
commands and the figures of each record.

The model's tests were tried against 36 mutations of the model code, each run once on a scratch
copy (commit 3664d43). A test fails on every one of them, among them the gain terms at a non-zero
EMF for both signs of c3, the worst intercept with unequal fundamentals in both orders, a record
with a DP/DN loss other than 1, the NaN check of the record reader, the factor 2 in the bench's
differential current and load resistance, and fifteen mutations of `corner_results`. The design
note "Mutations of the model code" lists each with the test that fails on it.

## Logic and flow

`cesmix_cal` is tested in Icarus against a behavioural model of the analog (an IF offset, the
trim DAC, the half-step shift while CMPEN is high, and a comparator with an offset and seeded
noise). The bare logic and the d_cosim wrapper each close their own loop through a copy of the
model. The testbench runs every final code from 0 to 63, offsets beyond both rails, EN falling
at several points of the search and rising again, a stopped clock, and CMP unknown for one
decision. The reset test gives EN a falling edge first, since the bare logic is unknown until
then, and counts every x or z on TRIM, CMPEN and DONE through power-up, searches and seeded EN
toggles.

With CMP unknown at a strobe, the wrapper reads it as low and the search finishes. The bare
logic's bit under trial reads x, as do the bits after it, while CMPEN and DONE keep their timing.
A gate cannot give x, so we keep the RTL as it is and the bench checks both behaviours.

`flow/run.py` (`make flow`) runs the kit's stock ORFS flow on sky130hd with its work folders
outside the tree. The clock is 100 ns with a 5% derate (0.95 early, 1.05 late), EN is a false
path, and the flow repairs at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners
with a HOLD_SLACK_MARGIN of 0.1 ns. The slow corner's 1.60 V is below the mixer's 1.71 V, so it
is the harder case for setup. No KLayout DRC or LVS is run on the flow's GDS.

## Running it

On a fresh machine with the tools below, from the project's root:

```
make typ     # the whole mixer at typical, one bench after another
make test    # unit tests, then signoff run on every configuration in signoff/
```

Both install the pinned Python packages of `requirements.txt` into `build/venv` first. `make corners`
runs every bench at every corner, `make iip3 CORNER=ss_cold` one linearity estimate, and
`make netlists` and `make rtl` build the leaf netlists and the co-simulated logic. `make layout`
draws the core, signs it off with `signoff/core.toml` and redraws its plot. `make rtl-bench` runs
the logic's testbench and reset test, and `make flow` the logic's flow. `make crossings`,
`make mismatch`, `make model-inputs` and `make twotone` run outside CI and write their tables to
`build/crossings.md`, `build/mismatch.md` and `build/twotone.md`, with the commit and any
uncommitted inputs. `make twotone` needs the records of `make mismatch` and `make model-inputs`
at each corner, and `CORNER=X` keeps all three to one corner.
`make -j 3 datasheet` runs the tt wake, twotone and noise benches once more to keep their records,
and `doc/plots.py` draws the datasheet's curves from them and from the figures of the last
`make test`.

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45,
xschem, Magic, netgen, KLayout, Icarus Verilog 13 (with ngspice's `ivlng` d_cosim library),
OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME`, and the sky130A PDK under
`$PDK_ROOT`. `.ci/run` checks for them, installs the Python packages and runs `make test`. Only a
`SIGNOFF PASS` verdict is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

The ports and the rules for using the mixer (the LO running before EN rises, the RF muted until
DONE, IBIAS drawing nothing in power-down) are in the datasheet.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | the eight leaf cells, drawn with wires and netlisted into build/netlists by `make netlists`; `cal_cells.py` types out the trim DAC schematic |
| spice/ | `core.spice` (gm, quad and ifload as one cell) and `cesmix.spice`, hand-written, with estimated wire loads on the nets outside the core |
| layout/ | `core.tcl`, the Magic script of the drawn core; `plot.py`, which draws its picture; `couplings.py` and `dummies.py`, which read the LO couplings and the quad dummies' IF load from an extraction; `gate_resistance.py`, the gm pair's gate resistance by calculation; `cuts.py` and `dc_paths.sp`, which the cut-count test uses |
| rtl/ | `cesmix_cal.sv`, its d_cosim wrapper, the behavioural analog model, the testbench, the reset test and `run.py`, which builds and runs both |
| flow/ | the ORFS configuration and constraints of `cesmix_cal` and `run.py`, which runs the flow and reads its reports |
| benches/ | one ngspice deck per bench, the post scripts that measure their records, the bench IBIAS mirror, and the crossings and mismatch runners |
| model/ | the behavioural model, its fits and search, the model bench, `make twotone`, and the measurement code (tone amplitudes, three-point and two-tone IIP3, wake and noise figures) |
| signoff/ | `cesmix.toml` (the whole mixer), `core.toml` (the drawn core), the copied locked limits, and `pending` |
| doc/ | the datasheet and its plots with `plots.py`, which draws them, the design review table, and notes on design failures |
| tests/ | pytest tests of the measurement code, the model, the logic scripts, the layout and the decks' instances against their cells' ports; `cases/` holds hand-typed netlists and an Icarus bench of the search, `faults/` the planted faults' patches |
