# Synthesis ran without the clock period

## What failed

The first three flow runs wrote an empty `clock_period.txt`, and ABC mapped the logic with no clock period.

## Cause

The flow finds the period for ABC by matching `set clk_period` or the first `-period` in the SDC. The SDC named its variable `clock_period` and gave `-period $clock_period`, so the flow picked up `$clock_period`, a name rather than a number, and the shell line that writes the period expanded it to nothing.

## Fix

The SDC now sets `clk_period`, the name that the flow looks for, and the synthesis log shows "Setting clock period to 100.0". The run before and the run after the fix gave the same cells, area and slacks (148 cells with taps, 26.529 ns of setup and 0.177 ns of hold slack), because at 100 ns every path has more than 25 ns of slack.

These runs were `make -C $FLOW_HOME` of the flow configuration in a scratch work folder, with no analog figure.
