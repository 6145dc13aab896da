# Weak LO counted twice by the model

## What failed

With the gm sink current cut to a tenth in a scratch copy (M10 of the bias cell at W = 6 um), the model bench at tt gave 2.43 dB of error against its own transistor conversion: -0.23 dB from the model and 2.20 dB from the transistors.

## Cause

NB also sets the lobuf tail, so the LO buffer's static swing fell to 0.12 V, against a switching slope of 0.12 V. The transconductor sweep holds LOBP and LOBN at the buffer's static levels, so the quad steered only tanh(0.12 / 0.12) of the gm current to the IF there, and c1 came out low by that factor. The model then applied the weak steering a second time through the LO waveform, and the switching term alone read -2.8 dB.

## Fix

The bench divides c1, c2 and c3 by the steering of the held state, tanh(x_hold / Vs) from the steering fit, and prints it as `held_steering`. It is 0.9995 at tt on the unchanged circuit, so the nominal figures move by less than 0.01 dB. With the same fault the model gives 2.40 dB against 2.20 dB, so `model_agreement` holds and only `model_gain` fails.

The figures in this note are from `signoff sim signoff/cesmix.toml model --corner tt` on the extracted core, in a scratch copy with the bias cell changed and in the worktree.
