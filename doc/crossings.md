# lazywake-regfile: the crossings of the ranges

The sign-off corners pair slow with cold and fast with hot, at the supply that hurts each most.
The ranges also allow the crossings: slow silicon hot at the low supply, fast silicon hot at the
low supply, and both at the high supply and cold. Each block's shortest bench ran once at each
crossing, nominal (no mismatch draw), on the drawn decoder and sleep switches as extracted, and
the checkerboard ran at fast, 0.9 V, 125 C. The macro has no passive components of its own (its
wire loads are estimates, and the decoder's and switches' come from extraction), so the
crossing of passives against transistors does not arise.

`make crossings` runs them outside CI (`signoff sim CONFIG BENCH --corner C --at SETTING
--samples 0`, one log a run in `build/crossings/`) and `python3 doc/crossings.py build/crossings`
prints the table at the end of this page. The runs quoted here were made on 2026-12-23: the
block benches on the tree of commit 4bfa72c, the checkerboard on commit 2668929, and read access
on commit 53baa5a, whose macro benches carry the start-up breakpoints of `benches/macro_tran.sp`.

| crossing | corner and setting |
|---|---|
| slow, 0.9 V, 125 C | `--corner ss_cold --at temp=125` |
| fast, 0.9 V, 125 C | `--corner ff_hot --at vdd=0.9` |
| slow, 1.32 V, -40 C | `--corner ss_cold --at vdd=1.32` |
| fast, 1.32 V, -40 C | `--corner ff_hot --at temp=-40` |

## What held

Every bench worked at every crossing: the cell wrote (write_ok 1) and read (q_ok 1), the hold
margin stayed at 310 mV or more, the decoder's delay stayed at 0.55 ns or less against its
2.0 ns budget, read access stayed at 4.65 ns or less against 8 ns, the rails came back from the worst sleep bound within 0.98 ns against 1.5 ns,
and the checkerboard at fast, 0.9 V, 125 C read 512 bits of 512 (q_hold_errors 0,
wl_overlap_ns -9.38, rbl_high_min_v 0.894 against a sense trip of 0.646 V).

## What missed a row

Two project rows of the decoder on its sleep switches miss at crossings. Both rows are held at
the corners where the reference architecture's figures are meant (the cut at tt and ff_hot, the
loss at ss_cold), so neither fails CI; both misses are listed in `signoff/pending`.

- The delay loss against ideal rails is 2.54 % at slow, 0.9 V, 125 C, 2.86 % at fast, 0.9 V,
  125 C and 2.91 % at fast, 1.32 V, -40 C, against 2.5 % (2.48 % at slow, 1.32 V, -40 C). The
  word-line drivers draw their charge through the header, and where the devices are fast the
  header's share of the path grows. A wider header raises the sleep leakage that the cut row
  holds, which is thin at ff_hot already (82 %).
- The leakage cut is 35 % at slow, 0.9 V, 125 C, against 80 %. There the virtual supply sags by
  only 29 mV in sleep, so the drivers' PMOS see almost no reverse gate bias; the header's own
  off current (17 nA) and the NMOS paths (17 nA) are both near their idle values. The cut is
  82 % at fast, 0.9 V, 125 C and 88 % at both cold crossings.

## Figures

| crossing | bench | figures |
|---|---|---|
| ff, 1.32 V, -40 C | decoder | t_aq 1.011e-08, t_pl 1.036e-08, t_ph 1.037e-08, t_pl_old 1.036e-08, t_ph_old 1.034e-08, t_wlen_r 1.311e-08, t_wlen_w 2.511e-08, t_rwl 1.324e-08, t_wwl 2.526e-08, t_repl 2.527e-08, other_wl_v 0.007617, other_wwl_v 0.001772, t_dec_ns 0.1412, t_rwl_ns 0.1257, t_wwl_ns 0.1412, t_repl_ns 0.1553, t_addr_ns 0.2543, t_addr_old_ns 0.2436, other_wl_max_v 0.007617 |
| ff, 1.32 V, -40 C | decoder_sleep | i_idle_a -4.189e-08, i_sleep_a -4.86e-09, i_early_a -4.86e-09, vvddd_sleep_v 1.205, vgndd_sleep_v 0.007189, t_wlen_r 1.021e-07, t_wlen_w 1.221e-07, t_dec_r 1.023e-07, t_ref_r 1.023e-07, t_dec_w 1.223e-07, t_ref_w 1.223e-07, i_idle_na 41.89, i_sleep_na 4.86, i_sleep_early_na 4.86, cut_pct 88.4, t_rwl_ns 0.1356, t_rwl_ideal_ns 0.1328, t_wwl_ns 0.1523, t_wwl_ideal_ns 0.148, loss_rwl_pct 2.108, loss_wwl_pct 2.905, loss_pct 2.905 |
| ff, 1.32 V, -40 C | hold_snm | snm_mv 486.6 |
| ff, 1.32 V, -40 C | read_access | t_access_ns 1.176, read_ok 1 |
| ff, 1.32 V, -40 C | read_column | t_read_ns 0.2505, t_so_q_ns 0.09295, rbl_high_min_v 1.315, sense_trip_v 0.9098, rbl_margin_v 0.405, q_ok 1 |
| ff, 1.32 V, -40 C | sleep_rails | t_slpb 5.122e-09, t_vvddd 5.412e-09, t_vgndd 5.352e-09, t_vvddd_ns 0.2905, t_vgndd_ns 0.2298, t_rail_ns 0.2905 |
| ff, 1.32 V, -40 C | write_cell | t_flip_ns 0.03791, t_flip_fixed_ns 0.03775, t_regen_ns 0.1042, window_ns 8.676, vvddc_min_v 1.288, vvddc_min_fixed_v 1.288, flt_start_ns 0.1486, flt_width_ns 0.7458, flt_end_margin_ns 7.782, repl_lag_ns 0.01918, half_margin_v 1.288, write_ok 1 |
| ff, 0.9 V, 125 C | checkerboard | sense_trip_v 0.6463, sense_trip_frac 0.7181, bits_ok 512, q_hold_errors 0, wl_overlap_ns -9.376, pch_rwl_overlap_ns 0, rbl_high_min_v 0.8936, wbl_read_max_v 0.01029 |
| ff, 0.9 V, 125 C | decoder | t_aq 1.017e-08, t_pl 1.071e-08, t_ph 1.073e-08, t_pl_old 1.072e-08, t_ph_old 1.068e-08, t_wlen_r 1.317e-08, t_wlen_w 2.517e-08, t_rwl 1.345e-08, t_wwl 2.548e-08, t_repl 2.551e-08, other_wl_v 0.005686, other_wwl_v 0.001307, t_dec_ns 0.3136, t_rwl_ns 0.2797, t_wwl_ns 0.3136, t_repl_ns 0.3469, t_addr_ns 0.5599, t_addr_old_ns 0.5505, other_wl_max_v 0.005686 |
| ff, 0.9 V, 125 C | decoder_sleep | i_idle_a -2.068e-06, i_sleep_a -3.744e-07, i_early_a -3.744e-07, vvddd_sleep_v 0.8153, vgndd_sleep_v 0.01063, t_wlen_r 1.022e-07, t_wlen_w 1.222e-07, t_dec_r 1.025e-07, t_ref_r 1.025e-07, t_dec_w 1.225e-07, t_ref_w 1.225e-07, i_idle_na 2068, i_sleep_na 374.4, i_sleep_early_na 374.4, cut_pct 81.9, t_rwl_ns 0.3014, t_rwl_ideal_ns 0.295, t_wwl_ns 0.3381, t_wwl_ideal_ns 0.3287, loss_rwl_pct 2.17, loss_wwl_pct 2.86, loss_pct 2.86 |
| ff, 0.9 V, 125 C | hold_snm | snm_mv 310.5 |
| ff, 0.9 V, 125 C | read_access | t_access_ns 2.639, read_ok 1 |
| ff, 0.9 V, 125 C | read_column | t_read_ns 0.5874, t_so_q_ns 0.221, rbl_high_min_v 0.8959, sense_trip_v 0.6495, rbl_margin_v 0.2464, q_ok 1 |
| ff, 0.9 V, 125 C | sleep_rails | t_slpb 5.183e-09, t_vvddd 5.832e-09, t_vgndd 5.664e-09, t_vvddd_ns 0.6491, t_vgndd_ns 0.4804, t_rail_ns 0.6491 |
| ff, 0.9 V, 125 C | write_cell | t_flip_ns 0.08686, t_flip_fixed_ns 0.08686, t_regen_ns 0.2206, window_ns 8.864, vvddc_min_v 0.8803, vvddc_min_fixed_v 0.8803, flt_start_ns 0.3261, flt_width_ns 1.629, flt_end_margin_ns 6.909, repl_lag_ns 0.04344, half_margin_v 0.8811, write_ok 1 |
| ss, 1.32 V, -40 C | decoder | t_aq 1.014e-08, t_pl 1.051e-08, t_ph 1.052e-08, t_pl_old 1.05e-08, t_ph_old 1.047e-08, t_wlen_r 1.314e-08, t_wlen_w 2.514e-08, t_rwl 1.331e-08, t_wwl 2.533e-08, t_repl 2.536e-08, other_wl_v 0.006404, other_wwl_v 0.001601, t_dec_ns 0.1978, t_rwl_ns 0.1769, t_wwl_ns 0.1978, t_repl_ns 0.2182, t_addr_ns 0.3835, t_addr_old_ns 0.3609, other_wl_max_v 0.006404 |
| ss, 1.32 V, -40 C | decoder_sleep | i_idle_a -3.578e-09, i_sleep_a -4.104e-10, i_early_a -4.117e-10, vvddd_sleep_v 1.347, vgndd_sleep_v -0.07983, t_wlen_r 1.021e-07, t_wlen_w 1.221e-07, t_dec_r 1.023e-07, t_ref_r 1.023e-07, t_dec_w 1.224e-07, t_ref_w 1.224e-07, i_idle_na 3.578, i_sleep_na 0.4104, i_sleep_early_na 0.4117, cut_pct 88.53, t_rwl_ns 0.1927, t_rwl_ideal_ns 0.1892, t_wwl_ns 0.2147, t_wwl_ideal_ns 0.2095, loss_rwl_pct 1.85, loss_wwl_pct 2.482, loss_pct 2.482 |
| ss, 1.32 V, -40 C | hold_snm | snm_mv 548.1 |
| ss, 1.32 V, -40 C | read_access | t_access_ns 1.664, read_ok 1 |
| ss, 1.32 V, -40 C | read_column | t_read_ns 0.3818, t_so_q_ns 0.1402, rbl_high_min_v 1.316, sense_trip_v 0.9129, rbl_margin_v 0.4032, q_ok 1 |
| ss, 1.32 V, -40 C | sleep_rails | t_slpb 5.146e-09, t_vvddd 5.514e-09, t_vgndd 5.499e-09, t_vvddd_ns 0.3676, t_vgndd_ns 0.3535, t_rail_ns 0.3676 |
| ss, 1.32 V, -40 C | write_cell | t_flip_ns 0.0555, t_flip_fixed_ns 0.0555, t_regen_ns 0.1303, window_ns 8.768, vvddc_min_v 1.287, vvddc_min_fixed_v 1.287, flt_start_ns 0.2048, flt_width_ns 0.9715, flt_end_margin_ns 7.592, repl_lag_ns 0.02576, half_margin_v 1.288, write_ok 1 |
| ss, 0.9 V, 125 C | decoder | t_aq 1.024e-08, t_pl 1.125e-08, t_ph 1.129e-08, t_pl_old 1.119e-08, t_ph_old 1.115e-08, t_wlen_r 1.324e-08, t_wlen_w 2.524e-08, t_rwl 1.374e-08, t_wwl 2.579e-08, t_repl 2.585e-08, other_wl_v 0.004765, other_wwl_v 0.001121, t_dec_ns 0.5541, t_rwl_ns 0.4957, t_wwl_ns 0.5541, t_repl_ns 0.6116, t_addr_ns 1.048, t_addr_old_ns 0.9446, other_wl_max_v 0.004765 |
| ss, 0.9 V, 125 C | decoder_sleep | i_idle_a -5.229e-08, i_sleep_a -3.392e-08, i_early_a -3.392e-08, vvddd_sleep_v 0.8713, vgndd_sleep_v 0.008336, t_wlen_r 1.023e-07, t_wlen_w 1.223e-07, t_dec_r 1.028e-07, t_ref_r 1.028e-07, t_dec_w 1.229e-07, t_ref_w 1.229e-07, i_idle_na 52.29, i_sleep_na 33.92, i_sleep_early_na 33.92, cut_pct 35.13, t_rwl_ns 0.5449, t_rwl_ideal_ns 0.535, t_wwl_ns 0.6066, t_wwl_ideal_ns 0.5916, loss_rwl_pct 1.851, loss_wwl_pct 2.535, loss_pct 2.535 |
| ss, 0.9 V, 125 C | hold_snm | snm_mv 357.7 |
| ss, 0.9 V, 125 C | read_access | t_access_ns 4.645, read_ok 1 |
| ss, 0.9 V, 125 C | read_column | t_read_ns 1.213, t_so_q_ns 0.4048, rbl_high_min_v 0.9014, sense_trip_v 0.6518, rbl_margin_v 0.2496, q_ok 1 |
| ss, 0.9 V, 125 C | sleep_rails | t_slpb 5.261e-09, t_vvddd 6.238e-09, t_vgndd 6.186e-09, t_vvddd_ns 0.9763, t_vgndd_ns 0.924, t_rail_ns 0.9763 |
| ss, 0.9 V, 125 C | write_cell | t_flip_ns 0.1566, t_flip_fixed_ns 0.157, t_regen_ns 0.3533, window_ns 9.15, vvddc_min_v 0.8827, vvddc_min_fixed_v 0.8827, flt_start_ns 0.5632, flt_width_ns 2.363, flt_end_margin_ns 6.224, repl_lag_ns 0.07091, half_margin_v 0.8836, write_ok 1 |
