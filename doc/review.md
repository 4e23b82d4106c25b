# lazywake-regfile: review table

The findings of the design review of the plan (DR-1 to DR-9, in the shared design review), each
with the run that shows it in this project and its status. A figure names the run that made it;
"not built" means the test does not exist yet and the item stands in `signoff/pending`.

| id | finding | run that shows it | status |
|---|---|---|---|
| DR-1 | the word line outlived its cycle | `checkerboard` prints `wl_overlap_ns` (last WWL fall below 10 % VDD minus the next WBL edge; at most -5 ns) and `pch_rwl_overlap_ns` (PCHB below 90 % VDD while any RWL is above 10 % VDD; zero) | met at every corner in the first cut: `wl_overlap_ns` from -9.69 (ff_hot) to -8.84 ns (ss_cold), `pch_rwl_overlap_ns` 0 (`bash .ci/run` on a clean clone, `make test`, 2026-12-23, commit 8ac6491) |
| DR-2 | the float window was timed from WLEN, not from the word line at the cell | a one-cell write bench at sf_cold, ss_cold and fs_hot with 100 seeds | not built (corners step); the float window starts from the replica write row REPL in `lw_ctrl` |
| DR-3 | SLEEP could make a runt clock edge | `wake_edges` (SLEEP falling 5 ns before, at and 0.5 ns after the CLK edge that issues a read, each with a read-back of all 16 words), row `wake_edges` | met at tt: 0 wrong bits in 51 reads (`bash .ci/run` on a clean clone, `make test`, 2026-12-23, commit 8ac6491); corners come with the sequencer |
| DR-4 | access and wake benches could time the Q latch opening | `read_access` and `wake` preset Q by a read of the inverse word and take the last crossing of every bit; fault `sleep_header_off` must fail `wake_up` | built: read access 5.31 ns and wake 5.59 ns at ss_cold (`bash .ci/run` on a clean clone, `make test`, 2026-12-23, commit 8ac6491); the planted fault `sleep_header_off` gives no correct wake read (t_wake_ns printed as the whole 19.8 ns window, read_ok = 0) and was caught by `wake_up` in the faults check of the same run |
| DR-5 | RBL was precharged only by clock pulses | `standby` prints `powerup_i_na` and `powerup_rbl_min_v` (power-up ramp with SLEEP = 1) and `entry_rbl_min_v` (sleep right after a read that discharged every RBL) | met at tt and ff_hot: RBL stays at VDD (lowest 1.2 V at tt, 1.32 V at ff_hot) after the power-up ramp and after sleep entered right after a read that discharged every RBL; currents 24.3 and 25.4 nA at tt. The bench enters sleep in the low phase of the discharging read's own cycle, with no idle cycle between: harsher than the macro's entry rule, which asks for a cycle issued with EN = 0 (`bash .ci/run` on a clean clone, `make test`, 2026-12-23, commit 8ac6491) |
| DR-6 | the checkerboard could not see address faults or a missing Q latch | `checkerboard` in march order with D opposite in reads and Q checked through writes (`q_hold_errors`); fault `decoder_a3_stuck_high` must fail `checkerboard_tt` | met at every corner: `bits_ok` 512, `q_hold_errors` 0 (`bash .ci/run` on a clean clone, `make test`, 2026-12-23, commit 8ac6491); the planted fault `decoder_a3_stuck_high` gave 384 bits and was caught by `checkerboard_tt` in the faults check of the same run |
| DR-7 | coupling between bitlines was not modelled | `lw_array` track order WBL, VVDDc, RBL, WBLB with RBL coupling capacitors; `checkerboard` prints `rbl_high_min_v` and `sense_trip_v` | met at every corner: lowest high RBL 0.893 V at the 0.9 V corners, 1.191 V at tt and 1.309 V at ff_hot, against a slow-ramp sense trip of 0.478 V (ss_cold) to 0.963 V (ff_hot) (`bash .ci/run` on a clean clone, `make test`, 2026-12-23, commit 8ac6491) |
| DR-8 | the run-time budget left out the sleep phases | sleep phases with CLK low and an explicit TMAX; the wake bench forces the rails to the worst bound; each bench's simulated time, steps and CPU seconds in the README | built: TMAX set per bench, CLK low in sleep, the wake bench forces the rails; run times in the README; the whole CI run took 50 minutes on 8 cores (`bash .ci/run`, commit 8ac6491) |
| DR-9 | extraction could give the decoder less load than its schematic | table of each decoder net's schematic load and extracted capacitance, read access on both | not built (layout step) |
