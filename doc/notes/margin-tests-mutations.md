# Margin and jitter tests against deliberate bugs

The jitter total and the change-after-training figures had no test that checked their values, so
nine deliberate bugs left every test passing. The stage combination is now `stage_jitter` and
`combined_jitter` in `benches/jitter.py`, and the scans are `temp_scan`, `vdd_scan`,
`sided_crossing`, `noise_scan` and the range limits in `model/margin.cpp`. Their tests hold them to
closed forms: a two-stage clock path with unequal rising and falling slopes, and the synthetic
trapezoid eye with 35 mV of vdd noise (not the default 20 mV), 2% of duty mismatch and a linear
drift of 2.5 ps/C and -3 ps/mV.

Each bug was applied once to a copy of `model/`, `benches/`, `tests/`, `spice/` and `rtl/` under
`build/mutants/` by a script that replaced one line, then `make test` in the model or
`pytest tests/test_jitter.py` was run on the copy, with the tests as committed beside this note.

| Bug | Place | Caught by |
|---|---|---|
| Stages added linearly | `combined_jitter` | test_two_stages_add_in_squares_on_their_own_edges |
| Rising and falling slopes swapped | `stage_jitter` | test_two_stages_add_in_squares_on_their_own_edges, test_two_outputs_give_the_worse_side_or_their_own_path |
| Wrong sampling edge (the pad's edges of ck_fall and ckb_fall swapped) | `SAMPLING_EDGES` | the same two |
| Duty mismatch term doubled | `jitter_terms` | margin_jitter_terms, margin_noise_scan_on_a_trapezoid, margin_drift_scans_on_a_trapezoid, margin_crossing_on_one_side_only_is_reached, margin_own_terms_at_each_corner, tool_robslip_margin |
| Noise scan ignores its amplitude | `noise_scan` | margin_noise_scan_on_a_trapezoid |
| One-sided vdd scan (the lower side scanned upwards) | `vdd_scan` | margin_drift_scans_on_a_trapezoid, margin_change_limits_over_the_range, tool_robslip_margin_scans_each_side |
| Drift doubled | `margin_after` | margin_drift_scans_on_a_trapezoid, margin_crossing_on_one_side_only_is_reached, margin_change_limits_over_the_range |
| vdd noise halved | `jitter_terms` | margin_jitter_terms, margin_noise_scan_on_a_trapezoid, margin_drift_scans_on_a_trapezoid, margin_crossing_on_one_side_only_is_reached |
| Temperature direction swapped | `temp_scan` | margin_drift_scans_on_a_trapezoid, margin_crossing_on_one_side_only_is_reached, margin_change_limits_over_the_range |

The first run of the three jitter bugs passed the two-stage test with the stages added linearly.
The test compared totals in seconds with `pytest.approx`, whose default absolute tolerance of
1e-12 takes in any answer of a few femtoseconds. The tests now compare in femtoseconds with no
absolute tolerance, and all nine bugs fail the tests.

The temperature summary of `robslip_margin` compared a scan's end with a real crossing, so a
crossing reached on one side only could be printed as not reached. `nearer_crossing` now puts a
reached crossing first, and margin_crossing_on_one_side_only_is_reached holds it in both orders.
