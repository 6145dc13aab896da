Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers had only the requirements and the
plan, worked each case by hand, and reported faults that they could show with a failing case. Every
finding was accepted, and the fix is part of the first cut. The last column names the run or test
that shows the fix. No limit was changed.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An IIP3 offset applied at the source is blocked by the RF DC capacitors, so the three gains
       agree and the estimate reads about +30 dBm whatever the transconductor does.
     - high
     - The conversion bench applies the offset on the chip side of the DC block, reads it back at
       the gates and stops the run when it is more than 2% off.
     - conversion bench at every corner; ``test_iip3_refuses_flat_record``
   * - R2
     - A 100 pF DC block charging through 5 kohm leaves the gates 50 mV off at the first strobe.
     - medium
     - 20 pF bench DC block, and R_B times it is at most 100 ns. The wake bench keeps the DC block.
     - wake bench at every corner
   * - R3
     - With an AC-coupled LO buffer the noise bench cannot hold the quad in one state, all four
       switches conduct and the one-sideband reference is 0/0.
     - high
     - The LO buffer is DC-coupled, so a DC LO holds each state through the real buffer.
     - noise bench
   * - R4
     - An NMOS-input CMFB amplifier cannot pull the PMOS gates down to 0.3 V at ss_cold, and the IF
       common mode collapses.
     - high
     - The CMFB amplifier output reaches 0.25 to 0.8 V.
     - cmfb bench; IF common mode printed by the wake bench
   * - R5
     - Breaking the CMFB loop at the amplifier output removes its gate load, and a 57 degree loop
       reads 16 degrees.
     - medium
     - Loop gain by a voltage and a current injection at the PG net (Tian's method).
     - cmfb bench at every corner
   * - R6
     - The search keeps a bit while CMP is high, so the residual is one-sided, up to a full step.
     - medium
     - A half-LSB sink on IFN is on while CMPEN is high.
     - offset bench, 12 samples
   * - R7
     - A bare StrongARM at a 1.33 V input common mode has a gain of about 1.5 before its latch, and
       the latch mismatch alone gives 8.4 mV at the worst of 12 samples.
     - high
     - Preamplifier ahead of the StrongARM, comparator sigma budgeted at 1.2 mV referred to IF.
     - offset bench, 12 samples with the comparator's mismatch
   * - R8
     - The co-simulated logic counts both 0 to x and x to 1 on the clock as rising edges, so every
       clock edge steps it twice and the search ends at a wrong code.
     - high
     - The d_cosim wrapper takes each input as ``=== 1'b1``. The wake bench checks the DONE edge count.
     - wake bench (edge count), offset bench
   * - R9
     - The comparator's SR latch has no defined state while CMPEN is low and can rest at its midpoint
       in power-down.
     - medium
     - The latch is held reset while CMPEN is low. Power-down current is taken from a transient.
     - powerdown bench at ff_hot
   * - R10
     - The gain budget used the bare R_L instead of R_L in parallel with the other loads, 2.2 dB high.
     - medium
     - The gain is budgeted with every load in parallel. R_L was later lowered to 1.44 kohm for IF
       swing (R16), and the conversion gain is 12.5 to 14.8 dB over the corners.
     - conversion bench at every corner
   * - R11
     - The CPU budget counted a third of the long transients that the plan actually runs.
     - medium
     - One transient per corner for all three conversion points, faults on the shortest benches,
       and the rate measured on the first circuit.
     - CI wall time printed by ``.ci/run``
   * - R12
     - The noise budget left out the two current sinks, which add as much as the transconductor.
     - low
     - The sinks are in the budget, and the noise bench prints each source's share.
     - noise bench
   * - R13
     - The gm pair's own offset current, chopped at 913 MHz onto the IF capacitors, gives about
       2 mV of ripple at the comparator at the worst of 12 samples.
     - low
     - Ripple is budgeted at 2 mV. The gm pair's area or the IF capacitors set it.
     - offset bench, 12 samples

A second review of the plan, again by reading only, added three cases. Each held, and each is now
part of the design or of its port rules.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - An RF signal on the air at wake is sampled by the comparator as if it were offset. A -50 dBm
       tone gives about 20 mV at the IF, and the search can end 13 mV off.
     - high
     - RF must be muted from EN until DONE (a port rule, met by the receiver's antenna switch). A
       residual of -80 dBm, about 0.6 mV at the IF, is allowed.
     - offset bench, whose 12 samples run with the -80 dBm residual tone
   * - R15
     - With the LO static during the search, the transconductor's offset current reaches the IF as
       DC and is trimmed in, then turns into an error once the LO starts.
     - medium
     - The LO must run at its final frequency and swing before EN rises and until DONE (a port
       rule). Every bench starts the LO before EN.
     - port table of the README
   * - R16
     - The PMOS load sources run into triode within about 0.15 V of IF swing, and the three-point
       IIP3 cannot see it, because the quad chops the gate offset and the IF outputs never move.
     - medium
     - R_L lowered to 1.44 kohm with wider PMOS sources, gain budgeted near 13.7 dB, and the IF
       common mode set to 0.69 VDD (VDD - 0.55 V at tt).
     - conversion bench prints the gain with the IF outputs displaced by a differential DC
       current at every corner; twotone bench

The plan was updated once the first circuit stood on the schematic at every corner, and a third
review read it with the netlists, benches and scripts of that circuit, looking for a planned check,
bench, row or budget that cannot show what it claims. R17 came from reading the wake script, R18
from its record at tt and ss_cold, and R24 from the bias schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - The wake figure took the later of DONE and the last 1 mV movement of the IF offset, so a
       search that ends at a rail with 59 mV left still reads about 1100 ns and a crossed
       comparator passes.
     - high
     - The IF counts as calibrated from the time after which DONE is high and the LO-averaged
       offset stays inside the specification's 8 mV until the RF tone starts. When that never
       happens, the figure is the record's length from EN.
     - tests of the wake measurement on a record that ends at a rail and on a good one; the
       crossed-comparator fault on ``wake_time``
   * - R18
     - Start-up was unbounded. The IF common mode sits at VDD for 100 ns after EN, falls to
       0.19 V (0.12 V at ss_cold) about 200 ns after EN, and is back within 10 mV only near 290 ns,
       while the earliest first strobe comes 450 ns after EN.
     - medium
     - The ``startup`` row holds the time from EN to the IF common mode within 10 mV of its
       calibrated value to 450 ns at every corner.
     - wake bench (``cm_settled_ns``) at every corner and at the crossings
   * - R19
     - Once the core is drawn, decks that call gm, quad or ifload stop, and a fault planted in
       ``gm.sch`` alone never reaches the extracted core, so the model cannot be fitted and
       ``model_gain`` cannot move.
     - high
     - The model is fitted to runs of the extracted core with its real neighbours, and the sink
       fault is planted where the simulated netlist sees it.
     - model bench at every corner (``model_agreement``); the ``gm_mirror`` fault, planted in
       the bias schematic, on ``model_gain``
   * - R20
     - A bench PMOS reference carries its own 20 uA in power-down too, so counting its supply
       reads over 20 uA for any design.
     - high
     - The reference keeps running, and the power-down figure adds only the current that the
       mirror delivers into the IBIAS pin, read through a 0 V source, to the current into VDD.
     - powerdown bench at ff_hot
   * - R21
     - The noise script sorted generators by the ``xgm.`` device prefix, which the flat extraction
       renumbers, so over half of the output noise would be read as post-switch.
     - medium
     - Generators are sorted by the nets they touch, which the extraction keeps.
     - a test that a renumbered netlist gives the same shares; noise bench on the extracted core
   * - R22
     - The extracted core slows every deck that reaches it, the faults run after the clean checks,
       and the core's configuration ran after the mixer's: 32 to 38 minutes against the 30 minute
       aim.
     - medium
     - ``make test`` starts both configurations at once, each with its own share of the cores.
     - CI wall time printed by ``.ci/run``
   * - R23
     - The 20 to 40 fF that extraction adds on DP/DN costs 0.3 to 1 dB at 913 MHz, which the
       model's DC sweeps cannot see.
     - medium
     - The model takes the DP/DN loss from an .ac of the core at 915 MHz and prints each error
       term apart.
     - model bench at every corner, which prints the DP/DN term beside the others
   * - R24
     - The bias cell clamped IBIAS to VSS while EN was low, so the reference's 20 uA kept flowing
       outside ``i(vdd)``, four times the power-down limit.
     - high
     - No clamp on IBIAS. The IBIAS diode is switched out in power-down, so the pin draws nothing.
     - powerdown bench at ff_hot, counted as in R20

Once the whole specification was built and signed off, the landed project was read again, this
time with its extraction, operating points, benches and mutations of the measurement code run in
scratch copies (R25 to R35). A last round read the plan's new sections for the quieter
transconductor, the core's repairs, the block layouts, the model's inputs and the CPU budget, with
one operating point of the split degeneration at ss_cold run in a scratch copy (R36 to R40).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - The quad's dummies sat in their own diffusions behind a substrate tie, 1.47 um from the
       outer gates, and both outer fingers belonged to M1, whose extracted drain area was 3.1 um²
       against 1.65 um² for the other switches.
     - high
     - The quad is one diffusion with two dummy gates at each end at its own pitch.
     - ``make layout``; ``test_quad_switches_have_equal_areas``,
       ``test_quad_dummies_are_at_the_ends``
   * - R26
     - Via2 cuts on the DC paths carried their rating or more at 90 C: three cuts for 1.45 mA on
       each DP/DN riser, two for 1.08 mA at the top of each IF riser, one for 0.45 mA at each R_L.
     - high
     - Every cut on a DC path carries at most half its rating at ff_hot, as arrays.
     - ``test_cuts_carry_at_most_half_their_rating_at_ff_hot``; licon has no rating in the
       technology LEF, so ``test_licon_has_a_rating`` stays in as a listed miss
   * - R27
     - About 180 ohm of gate resistance per side (12 um fingers contacted at one end) was in no
       simulation, and cost about 1 dB of noise figure at tt on the schematic.
     - high
     - Gates contacted at both ends with shorter fingers, at most 10 ohm per side by calculation.
     - ``test_gate_resistance_at_most_10_ohm_per_side``,
       ``test_gate_resistance_counts_match_the_gds``; the noise bench carries the high-end figure
       (13.5 ohm per side), the datasheet's section on gate resistance
   * - R28
     - Each LO riser crossed only its own side's DP and IF tracks, so LOBP coupled 1.74 fF to DP
       and 1.08 fF to DN.
     - medium
     - The DP/DN and IF tracks run past both LO risers.
     - ``make layout`` prints the eight couplings; ``test_lo_couplings_agree``
   * - R29
     - ``make twotone`` typed in the noise figure, the pre-trim and comparator spreads and the DAC
       step, so a gain three times too low left its trim statistics bit for bit the same.
     - high
     - Every circuit figure of ``make twotone`` comes from runs at the corner it models.
     - ``make model-inputs`` and ``make mismatch`` at tt;
       ``test_the_typical_noise_figure_at_another_corner_fails``,
       ``test_corner_results_follow_each_corners_noise_figure``,
       ``test_trim_statistics_follow_the_models_gain``
   * - R30
     - The trim statistics could not show a wrong decision or a missing code, since the
       comparator's offset was static and the DAC ideal.
     - medium
     - Per-decision comparator noise apart from its offset, the DAC's simulated code table, and
       the tail beyond the simulated samples labelled as an extrapolation.
     - ``make twotone`` at tt; ``test_missing_dac_code_moves_the_statistics``,
       ``test_corner_results_see_a_missing_dac_code``,
       ``test_decision_noise_turns_codes_and_the_static_offset_does_not``,
       ``test_corner_results_label_the_seeds_beyond_the_samples``
   * - R31
     - SFDR was taken in pi/2 of the IF pole (about 54 MHz), not in a channel, and no test caught
       a doubled pole.
     - medium
     - SFDR in a 1 MHz channel about the IF.
     - ``test_if_pole_of_a_hand_r_and_c``, ``test_corner_results_against_hand_figures``,
       ``test_sfdr_in_the_channel_does_not_follow_the_if_pole``
   * - R32
     - Mutations of the gain terms, the IM3 bins, the bench's factor 2, the record reader's NaN
       check and ``corner_results`` survived the tests.
     - medium
     - New tests, each run once against its mutation in a scratch copy.
     - ``test_gain_terms_at_a_non_zero_emf``, ``test_worst_intercept_with_unequal_fundamentals``,
       ``test_model_record_counts_the_dpdn_loss``, ``test_read_wrdata_refuses_garbled_file``,
       ``test_bench_differential_current``, ``test_bench_load_resistance_of_a_known_resistor``
       and the ``corner_results`` tests; 36 mutations, each with the tests that fail on it, are
       listed in the note on mutations of the model code
   * - R33
     - A missing reset stopped the reset test at its own guard, so neither ``failures`` nor
       ``unknown_outputs`` was printed.
     - medium
     - Each logic bench prints its counts before any guard can stop it.
     - ``test_reset_bug_shows_as_unknown_outputs`` and the tally tests in
       ``tests/test_logic_scripts.py``
   * - R34
     - A slack of -0.4 ps printed as -0.000 and passed.
     - low
     - Slacks are printed unrounded.
     - ``test_slack_of_minus_four_tenths_of_a_picosecond_prints_negative``
   * - R35
     - CI took 2279 s of wall time on 8 cores and about 14,500 s of CPU.
     - high
     - Records cut to the windows they read, the crossed-comparator fault aimed at a short
       bench of the search's first decisions, and a 40 ps maximum step on the five long
       transients, each compared with the figure it replaced.
     - ``.ci/run`` prints its wall time and CPU sum (1600 s and 9467 s at 87ca277); the design note "CI records cut to the
       windows they read"; the row ``search_decisions``, which the crossed-comparator fault fails
   * - R36
     - Once the bias cell is drawn, a fault planted in ``bias.sch`` alone changes nothing that is
       simulated.
     - high
     - The slip is planted in the schematic and the layout script together, with a build that
       redraws the GDS.
     - not built yet: the bias cell is still a schematic, and the ``gm_mirror`` fault is planted
       in ``bias.sch``, which is what is simulated
   * - R37
     - The first CPU budget of 9,000 s could not be reached with the named levers, and a seventh
       of the cores for every configuration would start about 43 threads on 8 cores.
     - medium
     - The budget is 1,800 s of wall time and 11,000 s of CPU, with fixed ``-j`` shares that sum
       to ``nproc``.
     - ``.ci/run``; the README's table of each bench's CPU
   * - R38
     - A DC-gain row of the CMFB amplifier cannot fail on halved diode loads.
     - medium
     - The row is the transconductance from CMS to the PG current, in a band.
     - not built yet: the CMFB amplifier is not drawn and has no row of its own
   * - R39
     - The quad's end dummies tied off as the sinks' are would fail LVS, since the quad's outer
       stripes are IF nets.
     - medium
     - Two dummies at each end in the same diffusion, declared in ``quad.sch`` and matched by LVS.
     - LVS of the core; ``test_quad_dummies_are_at_the_ends``
   * - R40
     - The lock gained ``blocks.limits.toml``, which the project had not copied, so both
       configurations failed their lock check.
     - medium
     - The file is copied into ``signoff/``. No configuration includes it yet, which the lock
       accepts.
     - ``signoff run`` of both configurations
