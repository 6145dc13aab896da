# Noise: the R_L halves sorted as "other"

## What failed

Once each R_L was drawn as two series halves, the noise bench put the load resistors' share (about 2% of the output noise) under "other" and printed 0% for the load resistors, on the schematic and on the extracted core alike. The noise figure itself did not move, because both halves are post-switch either way. Seen in `make crossings` at commit 510dd9b (ff_hot_1v71: load resistors 0%, other 1.98%).

## Cause

Generators are sorted by the nets they touch, and an R_L half touches IFP or VDD on one end only. The node between the halves is MIDP on the schematic, but the extracted core's nets are named through LVS, which merges series resistors, so that node keeps a made-up name such as `net_n6_42_88_385`.

## Fix

Two generators with two terminals each (the resistor body on VSS aside), joined by a node that nothing else with noise touches, are sorted by the nets at their two outer ends. The noise cases in `tests/cases/` now hold the halves, named MIDP/MIDN on the schematic and renumbered with made-up middle nodes in the extraction, and the test checks that both give the same shares. Run again on the record of that crossing, the script prints load resistors 1.98% and other 0%, with the same noise figure of 15.78 dB.
