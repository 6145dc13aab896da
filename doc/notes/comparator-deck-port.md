# Comparator deck left with a removed port

When the comparator's unused PB port was removed, the instance lines of `spice/cesmix.spice` and
`benches/cmfb.sp` lost it, but the comparator-alone deck of the model's records,
`benches/model_comparator.sp`, kept `pb`. CI does not run that deck, so CI at 1a929e6 passed, and
the first `make model-inputs` after it stopped at tt with all 30 comparator samples failing in
ngspice ("Too many parameters for subcircuit type comparator").

Fix: the instance in `benches/model_comparator.sp` has the comparator's eight nodes again, and
`tests/test_decks.py` counts the nodes of every instance of a project subcircuit in `benches/` and
`spice/` against the ports of its netlist, so a deck that CI does not simulate still fails
`make test` when a cell's ports change. On the deck as it was, that test fails with
"xcmp: 9 nodes for comparator of 8 ports".
