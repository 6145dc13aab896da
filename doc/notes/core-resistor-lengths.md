# Poly resistor lengths fitted to the wrong models

## What failed

The drawn core needs the width-specific poly resistors (`sky130_fd_pr__res_high_po_0p35` to `_5p73`), since those are what Magic extracts and what netgen compares. In the first cut of the schematics every resistor was moved onto its width-specific model with a new length, chosen so that its resistance at tt and 27 C matched the generic model at the old length. The conversion bench at tt (`signoff sim signoff/cesmix.toml conversion --corner tt --samples 0`) then gave 13.64 dB and +4.1 dBm, against 13.85 dB and +4.0 dBm from an unchanged copy of the project run the same way.

## Cause

The lengths were fitted in a plain ngspice run with the kit's `sky130.lib.spice`, where the width-specific resistors are separate subcircuits with their own head and sheet resistances. The sign-off simulates with the kit's combined library, where each of them is the generic `sky130_fd_pr__res_high_po` with its width fixed. The fitted lengths therefore moved every resistor in the simulations that count: R_L by -1.3%, the degeneration by +2.6% and the common-mode sense resistors by -12%.

## Fix

With the combined library the width-specific model at the old length gives exactly the old resistance, so every length that was already drawable stays as it was (degeneration 1 um, R_B 7.5 um, R_L 11.4 um, common-mode sense 63.5 um). Only the replica's source resistor changes width, from 5.52 um, which cannot be drawn, to 5.73 um, with L = 12.97 um, which keeps its 807 ohm at tt in the combined library. The same conversion run then gives 13.848 dB and +4.0 dBm, equal to the unchanged copy to the last printed digit.

The figures in this note are from schematic runs of the conversion bench at tt without mismatch, and from single-resistor operating points in the kit's two libraries.
