# R_L halves cut at half the length

## What failed

To draw the two load resistors common-centroid, each R_L (`sky130_fd_pr__res_high_po_2p85`, L = 11.4 um) was to become two series halves of 5.7 um. Single-resistor operating points in the kit's combined library showed that this raises R_L by 9.9%: one 11.4 um resistor gives 1441.7 ohm at tt and 27 C, two 5.7 um halves in series give 1584.9 ohm. The ratio is the same at ss and ff, and the gain would have moved by up to 0.8 dB.

## Cause

In the combined library, `sky130_fd_pr__res_high_po` is a head resistance in series with a body of L + 0.247 um. At W = 2.85 um the head is about 115 ohm and has no temperature coefficient. Every half brings its own head and its own length offset, so two halves need less body than one resistor.

## Fix

Each half is 5.07 um, in `ifload.sch` and in the layout script. Series pairs then compare with the single resistor as follows:

| Temperature | One of 11.4 um | Two of 5.07 um |
|---|---|---|
| -40 C | 1403.9 ohm | 1406.9 ohm |
| 27 C | 1441.7 ohm | 1441.4 ohm |
| 125 C | 1523.2 ohm | 1515.9 ohm |

From -40 C to 125 C the pair drifts by 7.6% instead of 8.3%, because the heads do not drift. With the halves drawn A B B A, `signoff run signoff/core.toml -j 2` on a clone holding this change gave SIGNOFF PASS: LVS matched with the halves merged in series, and the extracted core's conversion gain was 13.772 dB at tt, 14.758 dB at ss_cold and 12.365 dB at ff_hot (13.775, 14.751 and 12.371 dB with one resistor per side).
