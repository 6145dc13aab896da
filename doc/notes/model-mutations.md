# Mutations of the model and measurement code

We check that the model's tests see the slips that matter by planting each one in a scratch copy of the project outside the repository, running `tests/test_model.py` and `tests/test_measure.py` there, and deleting the copy. Every mutation below was run once in this way, at commit 3664d43, and in each case the listed tests fail (183 pass on the unmutated copy). Each mutation is a single text replacement, and the script checked that its text occurs exactly once in the file. The copies and the script that made them are not kept.

An earlier set of 18 was run at a743102. Five further mutations of `corner_results` survived that set (the IIP3 without the IF compression, the DAC table through the held-state load, the IF noise left out of the decisions, the comparator noise as a mean, the comparator's tail not counted as extrapolated), and the tests added in ff67921 kill them.

## Conversion gain and two-tone products

| Mutation | File | Tests that fail on it |
|---|---|---|
| Sign of c3 flipped in the gm curvature term | `model/mixer.py` | `test_gain_terms_at_a_non_zero_emf` (both signs of c3) |
| The 3/4 of the gm curvature term dropped | `model/mixer.py` | `test_gain_terms_at_a_non_zero_emf` (both signs of c3) |
| Gate voltage not squared in the gm curvature term | `model/mixer.py` | `test_gain_terms_at_a_non_zero_emf` (both signs of c3) |
| The 1 and 4 MHz product bins swapped | `model/mixer.py` | `test_twotone_pairs_each_product_with_its_own_tone` |
| Each product paired with the far tone | `model/measure.py` | `test_worst_intercept_with_unequal_fundamentals` (both orders), `test_twotone_pairs_each_product_with_its_own_tone` |
| The higher of the two intercepts picked | `model/measure.py` | `test_worst_twotone_iip3_picks_the_larger_product`, `test_worst_intercept_with_unequal_fundamentals`, `test_twotone_pairs_each_product_with_its_own_tone` |
| DP/DN loss left out of the model's record | `model/mixer.py` | `test_model_record_counts_the_dpdn_loss` |
| DP/DN loss left out of the gain terms | `model/mixer.py` | `test_gain_of_a_hard_switch_and_flat_load`, `test_model_record_counts_the_dpdn_loss` |

## Readers and the model bench

| Mutation | File | Tests that fail on it |
|---|---|---|
| Non-finite check of the record reader (`read_wrdata`) removed | `model/measure.py` | `test_read_wrdata_refuses_garbled_file` (NaN and inf rows) |
| Non-finite check of the print reader removed | `model/bench.py` | `test_read_prints_refuses_garbled_print` |
| Non-finite check of the model figures removed | `model/mixer.py` | `test_figures_refuse_garbled_record[nan]` |
| Non-finite check of the circuit records removed | `model/inputs.py` | `test_a_garbled_record_is_refused` (nan, text, empty) |
| Factor 2 lost in the bench's differential current | `model/bench.py` | `test_bench_differential_current` |
| Factor 2 lost in the bench's load resistance | `model/bench.py` | `test_bench_load_resistance_of_a_known_resistor` |

## Circuit records and `corner_results`

| Mutation | File | Tests that fail on it |
|---|---|---|
| The tt noise record read at every corner | `model/twotone.py` | `test_the_typical_noise_figure_at_another_corner_fails`, `test_corner_results_follow_each_corners_noise_figure`, `test_corner_inputs_read_their_own_corner`, `test_a_missing_record_stops_the_corner`, `test_a_corner_without_records_names_every_missing_one` |
| Corner check of the record loader removed | `model/inputs.py` | `test_the_typical_noise_figure_at_another_corner_fails` (ss_cold, ff_hot) |
| Kind check of the record loader removed | `model/inputs.py` | `test_a_garbled_record_is_refused[kind]` |
| SFDR noise taken in pi/2 of the IF pole instead of the channel | `model/twotone.py` | `test_corner_results_against_hand_figures`, `test_sfdr_in_the_channel_does_not_follow_the_if_pole` |
| IIP3 without the IF compression | `model/twotone.py` | `test_corner_results_add_the_if_compression_to_the_intercept` |
| Simulated DAC table replaced by its mean step | `model/twotone.py` | `test_corner_results_see_a_missing_dac_code` |
| DAC currents turned into offsets through the held-state load | `model/twotone.py` | `test_dac_offsets_take_the_lo_averaged_if_resistance` |
| Decision noise left out | `model/twotone.py` | `test_corner_results_against_hand_figures`, `test_trim_statistics_follow_the_models_gain` |
| IF noise left out of the decision noise | `model/twotone.py` | `test_trim_statistics_follow_the_models_gain` |
| Comparator noise taken as the mean of its samples, not the rms | `model/twotone.py` | `test_corner_results_take_the_comparator_noise_rms_and_both_tails` |
| Sign of the comparator's mean offset flipped | `model/twotone.py` | `test_corner_results_label_the_seeds_beyond_the_samples` |
| Comparator spread left out | `model/twotone.py` | `test_corner_results_against_hand_figures`, `test_corner_results_take_the_comparator_noise_rms_and_both_tails` |
| Pre-trim spread taken as the mean of the samples | `model/twotone.py` | `test_corner_results_against_hand_figures`, `test_corner_results_label_the_seeds_beyond_the_samples` |
| Extrapolation counted against the least sample | `model/twotone.py` | `test_corner_results_label_the_seeds_beyond_the_samples` |
| Comparator offsets beyond the samples not counted as extrapolated | `model/twotone.py` | `test_corner_results_take_the_comparator_noise_rms_and_both_tails` |

## Search, IF pole and SFDR

| Mutation | File | Tests that fail on it |
|---|---|---|
| Per-strobe noise not added in the search | `model/calibration.py` | `test_decision_noise_turns_codes_and_the_static_offset_does_not`, `test_trim_statistics_follow_the_models_gain`, `test_corner_results_against_hand_figures` |
| The half-step sink (CMPEN high table) ignored in the decisions | `model/calibration.py` | `test_search_final_code`, `test_search_matches_the_rtl_in_icarus`, `test_missing_dac_code_moves_the_statistics` and four more |
| Worst residual picked by signed value | `model/calibration.py` | `test_worst_magnitude_both_orders` |
| The 2 pi lost in the IF pole | `model/mixer.py` | `test_if_pole_of_a_hand_r_and_c`, `test_if_noise_against_a_hand_figure`, `test_corner_results_against_hand_figures` |
| The pi/2 lost in the IF noise bandwidth | `model/mixer.py` | `test_if_noise_against_a_hand_figure`, `test_corner_results_against_hand_figures` |
| SFDR as 1/2 instead of 2/3 of the intercept over the floor | `model/mixer.py` | `test_sfdr_of_known_levels`, `test_corner_results_against_hand_figures`, `test_corner_results_follow_each_corners_noise_figure` |
| Bandwidth left out of the noise floor | `model/mixer.py` | `test_sfdr_of_known_levels`, `test_corner_results_against_hand_figures` |

The tests build their records in a temporary folder, so they never read or write `build/model_inputs`.
