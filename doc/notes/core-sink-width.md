# Sinks drawn at twice their width

## What failed

The first extraction of the drawn core (`signoff extract signoff/core.toml core`) did not match its schematic: M3 and M4 of gm came out at W = 1200 um where the schematic has 600 um.

## Cause

Each sink is 600/1 um in 30 fingers of 20 um. The layout script drew two rows of 60 active fingers, which is 30 fingers per sink in each row and so every sink twice.

## Fix

Each row now has 30 active fingers and a dummy gate at each end. The 15 drains of a row are split 7 and 8 between the sinks, the upper row taking the lower row's order reversed and with the sinks exchanged (ABBAABBABBAABBA below, BAABBAABAABBAAB above), so that the two sinks have the same centroid along the rows. The extraction then matched.
