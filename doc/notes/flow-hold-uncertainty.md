# Hold buffers on every short path of the logic

## What failed

The first two flow runs of `cesmix_cal` each reported 50 timing-repair buffers in a design of 20 flops and 45 gates, and 39 of them were hold buffers in the second run's netlist. The cell count, without well taps, was 119, and the worst hold slack at the fast corner still ended at 0.16 and 0.18 ns.

## Cause

The SDC set one clock uncertainty of 0.5 ns for setup and hold. With HOLD_SLACK_MARGIN of 0.1 ns, every flop-to-flop path needed 0.6 ns at the fast corner, where a flop's clock-to-output delay is about 0.2 ns, so the repair delayed nearly all of them. The second run had already moved the outputs to the falling edge, which removed the output paths from hold repair but left the 39 buffers.

## Fix

The hold uncertainty is 0.1 ns and the setup uncertainty stays at 0.5 ns, because one edge launches and captures a hold path and the period jitter does not apply to it. The next run inserted one hold buffer and 81 cells in all, and its worst hold slack was 0.177 ns at the fast corner.

These runs were `make -C $FLOW_HOME` of the flow configuration in a scratch work folder, with no analog figure.
