# Cesmix

Cesmix is a self-calibrating double-balanced downconversion mixer for a duty-cycled 915 MHz receiver
in SKY130. A degenerated transconductor drives an NMOS switching quad from a DC-coupled CML LO buffer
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

## Design

The transconductor is a differential common-source pair (96/0.15 um per side) with 1.5 mA sinks
and a 129 ohm degeneration resistor between the sources, so no DC current flows in it. The gates
are biased from a replica through 2 kohm, a time constant of 40 ns with the 20 pF DC blocks. The
replica runs at 0.38 mA, because at every wake it must charge both DC blocks from zero before the
first trial bit. The quad is four 60/0.15 um switches driven by a one-stage CML buffer. The IF
loads are 1.44 kohm poly resistors to VDD, each drawn as two series halves, beside PMOS sources
(640/1 um) that carry about three quarters of the quad current. The common-mode loop sets the IF
common mode to 0.69 VDD, which leaves each PMOS source about 0.15 V of swing before it leaves
saturation.

The trim DAC steers binary-weighted unit sinks between IFP and IFN in steps of about 1.85 mV at
the IF, from the whole-circuit schematic run at tt with the codes forced that the design note "Trim
step smaller than planned" records; it has not been run again on the extracted core. While CMPEN
is high a half-step sink on IFN centres the one-sided result of the search. The comparator is a
resistively loaded preamplifier, sized by hand for a gain near 8, ahead of a StrongARM, whose
outputs drive a NOR latch that is held reset while CMPEN is low. The logic waits two clock
periods after its synchroniser, then decides one bit per clock period, and DONE rises on the 11th
rising clock edge after EN.

Every bias current is mirrored from IBIAS. While EN is low, a switch in series with the IBIAS pin
opens and the mirror gates are held at VSS, so the pin draws no current and every block is off.

## Drawn core

The core (gm, quad and IF load) is drawn by `layout/core.tcl`, a Magic script that places the
kit's device generators and joins them with rectangles and vias. The matching follows the plan:

- The quad is one diffusion of 24 fingers whose right half mirrors the left, so every switch has
  its centroid in the middle, with dummies at both ends.
- The gm pair is drawn in units of two fingers in the order ABBAABBA between dummy units, and the
  two sinks are two rows with their drains interleaved and a dummy gate at each end.
- Each R_L is two series halves, and the halves of IFP and IFN sit in ABBA order between dummies.
  The PMOS sources of both sides are interleaved ABBA across one row.
- DP and DN rise 11.2 um each, and IFP and IFN 34.6 um each, between their vias. A VSS shield on
  metal3 runs between the LO and IF risers.
- The sink, quad and load guard rings are strapped to the VSS columns on both sides, and the PMOS
  ring runs up to the VDD rail on both sides. There is one substrate ground.

![Drawn core](doc/core_layout.png)

`layout/plot.py` draws the picture above from the GDS that `make layout` writes. The core takes
21,057 um² and the extraction adds 1,654 fF of wiring capacitance, both as printed by the
`signoff run signoff/core.toml` of the CI run below.

What the layout leaves open:

- The DP/DN and IF risers have equal lengths but are not exact mirror images, because the quad's
  drain tracks are stacked on one side of the axis.
- The extraction is capacitance only. Wire resistance is not extracted.
- Density and antenna rules are not run on the core.
- lobuf, bias, cmfbamp, trimdac and comparator are not drawn. They run as schematics with
  estimated wire loads on the nets outside the core (`spice/cesmix.spice`).

## Results

Every deck that reaches the core runs on its capacitance-only extraction, with the other blocks as
schematics. The first table is the `signoff run` of `.ci/run` in a clean clone of commit 2eb2306,
which ended in SIGNOFF OPEN. It is the worst figure over the corners that each row names, and over
12 fixed-seed mismatch samples at tt for the offset rows.

| Row | Limit | Figure | Where | Run |
|---|---|---|---|---|
| conversion gain | at least 8 dB | 12.37 dB | ff_hot | CI, conversion bench |
| IIP3, three-point estimate | at least -6 dBm | +3.43 dBm | ff_hot | CI, conversion bench |
| SSB noise figure (estimate from .noise) | at most 18 dB | 16.12 dB | ss_cold | CI, noise bench |
| IF offset after trim | at most 8 mV | 2.07 mV | tt, sample 8 | CI, offset bench |
| final code inside the DAC | at least 1 code | 25 codes | tt, sample 2 | CI, offset bench |
| enable to calibrated IF | at most 1500 ns | 1099.3 ns | every corner | CI, wake bench |
| enable to IF common mode within 10 mV | at most 450 ns | 292.4 ns | ss_cold | CI, wake bench |
| gain of the whole circuit after calibration, tt | at least 8 dB | 13.78 dB | tt | CI, wake bench |
| gain of the whole circuit after calibration | at least 8 dB | 12.38 dB | ff_hot | CI, wake bench |
| supply current | at most 9 mA | 5.21 mA | tt | CI, wake bench |
| power-down current | at most 5 uA | 0.63 uA | ff_hot | CI, powerdown bench |
| CMFB phase margin | at least 45 deg | 68.7 deg | ss_cold | CI, cmfb bench |
| two-tone IIP3 (stretch) | at least -4 dBm | -0.87 dBm | tt | CI, twotone bench |
| SSB noise figure (stretch) | at most 14 dB | 16.12 dB, missed | ss_cold | CI, noise bench |
| IF offset before trim (stretch) | at most 8 mV | 11.43 mV, missed | tt, sample 2 | CI, offset bench |
| model against transistors | at most 1 dB | not built | | pending |
| RTL bench and reset test | 0 failures, 0 unknowns | not built | | pending |
| flow violations and slack | 0, and no negative slack | not built | | pending |

The benches print more than their rows. Per corner, from the same CI run unless marked `sim`
(`signoff sim signoff/cesmix.toml BENCH --corner C --samples 0` in the same clone, for the corners
that no row asks of that bench):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| conversion gain, dB | 13.77 | 14.76 | 12.37 |
| gain with each IF output displaced by a DC current, dB | 13.64 (0.142 V) | 14.60 (0.160 V) | 12.26 (0.120 V) |
| three-point IIP3, dBm (gate offset read back within 0.1%) | +3.69 | +3.52 | +3.43 |
| two-tone IIP3 at -30 dBm per tone, dBm | -0.87 | -1.30 (sim) | -0.43 (sim) |
| SSB noise figure, dB | 15.48 | 16.12 | 14.93 |
| IF common mode, V | 1.249 | 1.178 | 1.317 |
| CMFB phase margin, deg, and unity-gain frequency, MHz | 71.7, 6.4 | 68.7, 7.1 | 74.6, 5.7 |
| wake: enable to calibrated IF, ns, and clock edges to DONE | 1099.3, 11 | 1099.3, 11 | 1099.3, 11 |
| wake: IF common mode within 10 mV, ns | 285.9 | 292.4 | 259.6 |
| wake: gain after calibration, dB, and final code | 13.78, 32 | 14.76, 32 | 12.38, 32 |
| supply current, mA | 5.21 | 5.07 | 5.30 |
| offset after trim without mismatch, mV | | 0.26 (sim) | 0.22 (sim) |
| power-down current, uA | 0.0059 (sim) | 0.0003 (sim) | 0.63 |

At tt the noise is shared between the current sinks (30%), the PMOS load sources (26%), the gm
pair (16%), the degeneration (12%), the source (7%), the switches (5%), the trim DAC (2%) and the
load resistors (2%).

The same CI run signed off the drawn core (`signoff/core.toml`, SIGNOFF PASS): zero DRC errors in
Magic and KLayout, an LVS match against `core` with its three children, and a conversion gain on
the extracted core of 13.77 dB at tt, 14.76 dB at ss_cold and 12.37 dB at ff_hot. Both planted
faults were caught. With the comparator inputs crossed in `cesmix`, `wake_time` reads 2347.5 ns,
the record's length, at every corner, with the search at code 0 and 53 to 62 mV left. With a quad
drain drawn to the wrong IF output, LVS fails.

That `.ci/run` took 1961 s of wall time on 8 cores, over the specification's aim of 30 minutes.
The mixer's `signoff run` spent 1457 s on its rows and then 487 s on the crossed-comparator fault
(three wake runs of about 500 s each), while the core's finished within 6 minutes and left its two
cores idle. `make test` now gives the core's configuration one core and the mixer's the other
seven. A second `.ci/run`, in a clean clone of commit a22d3ab placed beside the shared lock so that
`signoff run` compared it (lock passed in both configurations, while the first clone had no lock
beside it), gave every figure above unchanged and took 1840 s, still 40 s over the aim. Its mixer
rows took 1333 s and the fault 492 s. The fault runs only after the rows, so its three wake runs
come on top of the longest bench. A third `.ci/run`, in a clean clone of commit db76b22 beside the
lock with an empty HOME, gave every figure above unchanged again (lock passed in both
configurations) and took 1725 s, 75 s under the aim: mixer rows 1267 s, fault 445 s. The last two
runs did the same work and differ by 115 s, so the aim is met with little margin.

### Crossings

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

### Mismatch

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

### Not met or not built

`signoff/pending` lists every figure that is not met and every part of the specification that is
not built, and CI prints it. The stretch noise figure and the stretch offset before trim are
missed. The Python model, the RTL bench and reset test, the logic's flow, two planted faults that
need the model or the RTL bench, and the datasheet are not built yet.

## Running it

On a fresh machine with the tools below, from the project's root:

```
make typ     # the whole mixer at typical, one bench after another
make test    # unit tests, then signoff run on every configuration in signoff/
```

Both install the pinned Python packages of `requirements.txt` into `build/venv` first. `make corners`
runs every bench at every corner, `make iip3 CORNER=ss_cold` one linearity estimate, and
`make netlists` and `make rtl` build the leaf netlists and the co-simulated logic. `make layout`
draws the core, signs it off with `signoff/core.toml` and redraws its plot. `make crossings` and
`make mismatch` run outside CI and write their tables to `build/crossings.md` and
`build/mismatch.md`, with the commit and any uncommitted inputs.

The project needs `signoff`, the sign-off command installed on this machine, with ngspice 45,
xschem, Magic, netgen, KLayout, Icarus Verilog 13 (with ngspice's `ivlng` d_cosim library) and the
sky130A PDK under `$PDK_ROOT`. `.ci/run` checks for them, installs the Python packages and runs
`make test`. Only a `SIGNOFF PASS` verdict is signed off. `SIGNOFF OPEN` means that everything
that failed stands in `signoff/pending`.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V | |
| RFP, RFN | in | gate bias set on chip | 100 ohm differential source behind 20 pF DC blocks |
| LOP, LON | in | 913 MHz square, 0.6 Vpp per side around 1.2 V | DC-coupled, 50 ohm per side |
| IFP, IFN | out | common mode 0.69 VDD (1.25 V at tt) | rated load 1 pF per side and 50 kohm differential |
| IBIAS | in | 20 uA sunk to VSS | every bias current is mirrored from it; draws no current while EN is low |
| EN | in | CMOS | low is power-down and resets the logic |
| CLK | in | 10 MHz | clocks the search and strobes the comparator |
| TRIM[5:0], CMPEN, CMP | internal | CMOS | between the logic and the analog blocks |
| DONE | out | CMOS | the search has finished |

Two rules hold from the rising edge of EN until DONE rises:

- The LO must already run at its final frequency and swing when EN rises. With the LO static the
  quad stays in one state, the transconductor's own offset current reaches the IF as DC and is
  trimmed in, and it turns into an error of the same size once the LO starts.
- The RF input must be muted (for example by the receiver's antenna switch terminating RFP/RFN).
  The comparator takes single samples, so an RF signal on the air at wake is trimmed in as if it
  were offset. A residual of -80 dBm available (about 0.6 mV at the IF) is allowed, and the offset
  bench runs with it.

## Layout of the project

| Folder | Contents |
|---|---|
| xschem/ | the eight leaf cells, netlisted into build/netlists by `make netlists`; `cal_cells.py` types out the comparator and trim DAC schematics |
| spice/ | `core.spice` (gm, quad and ifload as one cell) and `cesmix.spice`, hand-written, with estimated wire loads on the nets outside the core |
| layout/ | `core.tcl`, the Magic script of the drawn core, and `plot.py`, which draws its picture |
| rtl/ | `cesmix_cal.sv` and its d_cosim wrapper |
| benches/ | one ngspice deck per bench, the post scripts that measure their records, the bench IBIAS mirror, and the crossings and mismatch runners |
| model/ | measurement code (tone amplitudes, three-point and two-tone IIP3, wake and noise figures) |
| signoff/ | `cesmix.toml` (the whole mixer), `core.toml` (the drawn core), the copied locked limits, and `pending` |
| doc/ | the design review table, notes on design failures, and the layout plot |
| tests/ | pytest tests of the measurement code; `cases/` holds hand-typed netlists, `faults/` the planted faults' patches |
