# False failures from $isunknown in the RTL testbench

## What failed

The first run of the self-checking testbench reported 549 failures in the stopped-clock cases alone. Each message showed the held outputs and the present outputs with equal, fully known values, for example "expected to hold 01100000, got 01100000".

## Cause

The check was `!$isunknown({done, cmpen, trim}) && {done, cmpen, trim} === held`. Icarus 13 returns 1 from `$isunknown` of a concatenation that holds one-bit variables even when every bit is known. A four-line Icarus test shows it: with `b = 0`, `c = 1` and `a = 6'b100000`, `$isunknown({b, c})` and `$isunknown({c, a})` give 1, while `$isunknown(a)`, `$isunknown({a, a})` and `$isunknown` of the same value first stored in an 8-bit variable give 0.

## Fix

The testbenches test for unknown bits with the XOR reduction (`^value !== 1'bx`), which is x whenever any bit is x or z, and no longer call `$isunknown` on a concatenation. The stopped-clock cases then passed with no other change.

These runs were plain Icarus runs of the testbench and of the small test, with no analog figure.
