# Mutations of the model and measurement code

We check that the model's tests see the slips that matter by planting each one in a scratch copy of the project outside the repository, running `tests/test_model.py` and `tests/test_measure.py` there, and deleting the copy. Every mutation below was run once in this way, at commit a743102, and in each case at least the listed test now fails. The copies and the script that made them are not kept.

| Mutation | File | Test that fails on it |
|---|---|---|
| Sign of c3 flipped in the gm curvature term | `model/mixer.py` | `test_gain_terms_at_a_non_zero_emf` (both signs of c3) |
| The 3/4 of the gm curvature term dropped | `model/mixer.py` | `test_gain_terms_at_a_non_zero_emf` (both signs of c3) |
| The 1 and 4 MHz product bins swapped | `model/mixer.py` | `test_twotone_pairs_each_product_with_its_own_tone` |
| Each product paired with the far tone | `model/measure.py` | `test_worst_intercept_with_unequal_fundamentals` (both orders), `test_twotone_pairs_each_product_with_its_own_tone` |
| DP/DN loss left out of the model's record | `model/mixer.py` | `test_model_record_counts_the_dpdn_loss` |
| Non-finite check of the record reader removed | `model/measure.py` | `test_read_wrdata_refuses_garbled_file` (NaN and inf rows) |
| Non-finite check of the model figures removed | `model/mixer.py` | `test_figures_refuse_garbled_record[nan]` |
| Factor 2 lost in the bench's differential current | `model/bench.py` | `test_bench_differential_current` |
| Factor 2 lost in the bench's load resistance | `model/bench.py` | `test_bench_load_resistance_of_a_known_resistor` |
| SFDR noise taken in pi/2 of the IF pole instead of the channel | `model/twotone.py` | `test_corner_results_against_hand_figures`, `test_sfdr_in_the_channel_does_not_follow_the_if_pole` |
| The tt noise record read at every corner | `model/twotone.py` | `test_corner_results_follow_each_corners_noise_figure`, `test_corner_inputs_read_their_own_corner` |
| The corner check of the record loader removed | `model/inputs.py` | `test_the_typical_noise_figure_at_another_corner_fails` |
| The simulated DAC table replaced by its mean step | `model/twotone.py` | `test_corner_results_see_a_missing_dac_code` |
| Decision noise left out of the corner's statistics | `model/twotone.py` | `test_corner_results_against_hand_figures` |
| Sign of the comparator's mean offset flipped | `model/twotone.py` | `test_corner_results_label_the_seeds_beyond_the_samples` |
| Comparator spread left out of the corner's statistics | `model/twotone.py` | `test_corner_results_against_hand_figures` |
| Per-strobe noise not added in the search | `model/calibration.py` | `test_decision_noise_turns_codes_and_the_static_offset_does_not` |
| The half-step sink (CMPEN high table) ignored in the decisions | `model/calibration.py` | `test_search_final_code`, `test_search_matches_the_rtl_in_icarus` and others |

The rows from the SFDR down cover `corner_results`, the records it reads and the search it runs. The tests build their records in a temporary folder, so they never read or write `build/model_inputs`.
