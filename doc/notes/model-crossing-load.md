# Model load taken with the quad held

## What failed

The first model took R_L,eff from an .ac of the core with the quad held in one LO state, 2364 ohm differential at 2 MHz at tt. It gave 14.47 dB of conversion gain against 13.83 dB from a transistor conversion of core, lobuf, bias and cmfbamp, 0.64 dB high.

## Cause

The transconductor, the DP/DN loss, the input network and the switching slope were right. A transistor conversion with IFP and IFN held by voltage sources gave 2.2400 mS of IF transconductance (IF current at 2 MHz over the source EMF) against 2.2377 mS from the model. The error was all in the load.

While LOBP and LOBN cross, both switches of each pair conduct and DP sinks to about 0.57 V, so IFP and IFN are joined through two switches in series. A DC sweep of the differential IF resistance against LOBP - LOBN, with the common-mode loop closed, reads 2368 ohm in either held state and 950 ohm at the crossing. The IF is far slower than the LO, so it sees the conductance averaged over the LO period, which makes 2235 ohm with the lobuf waveform at tt.

## Fix

The model bench now sweeps the IF conductance across the LO crossing, fits G_L + G_X sech^2(x / V_X) to it, and averages that over the LO waveform. The .ac with the quad held still gives the IF capacitance, and so the pole. With the averaged load the same scratch decks gave 13.98 dB. The model bench (`signoff sim signoff/cesmix.toml model --corner tt`, extracted core, estimated wire loads included) now gives 13.90 dB against 13.79 dB from its own transistor conversion. The load term is -0.68 dB at tt and -0.95 dB at ff_hot, where the LO swing is smallest.

The first figures in this note are from scratch runs of the model decks at tt on the extracted core without the estimated wire loads.
