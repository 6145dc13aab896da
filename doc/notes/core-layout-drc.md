# First-cut DRC errors of the core layout

Magic's DRC found three kinds of error in the first cut of the core's layout script, each in several places. All were mended in the script, and the sign-off's DRC (Magic and KLayout) then passed with no errors.

| Rule | Where | Cause | Fix |
|---|---|---|---|
| met1.3b, 0.28 um from metal1 wider than 3 um | NB via of the lower sink row | The VSS rail's metal1 and the strap of the sink guard ring merged into one shape 3.8 um tall, 0.235 um from the via's pad | Rail metal1 cut to 1.5 um, so the merged shape stays under 3 um |
| capm.11, 1.34 um from a MIM plate to unrelated metal3 | IF via stacks beside the MIM caps | The metal3 pads of the stacks that bring IFP and IFN up to the met4 spines sat 1.0 um from the capm edge | Spines and stacks moved out to 44.7 um from the axis, and the PG riser moved inwards to make room |
| met3.6, minimum metal3 area | Lone via2 and via3 stacks (R_B tops, common-mode sense ends) | Two 0.4 um pads do not reach 0.24 um2 | A 0.6 um metal3 pad is drawn on every lone stack |

A three-device trial cell, drawn before the core, showed that the kit's gate contacts of a short-L transistor are 0.29 x 0.23 um of metal1, below the minimum metal1 area on their own. In the core every such contact, with or without a via, is stretched to 0.32 um away from the channel.
