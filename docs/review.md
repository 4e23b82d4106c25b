# lazywake-regfile: review table

The findings of the design review of the plan (DR-1 to DR-9, in the shared design review), each
with the run that shows it in this project and its status. A figure names the run that made it;
"not built" means the test does not exist yet and the item stands in `signoff/pending`.

| id | finding | run that shows it | status |
|---|---|---|---|
| DR-1 | the word line outlived its cycle | `checkerboard` prints `wl_overlap_ns` (last WWL fall below 10 % VDD minus the next WBL edge; at most -5 ns) and `pch_rwl_overlap_ns` (PCHB below 90 % VDD while any RWL is above 10 % VDD; zero) | DR1_STATUS |
| DR-2 | the float window was timed from WLEN, not from the word line at the cell | a one-cell write bench at sf_cold, ss_cold and fs_hot with 100 seeds | not built (corners step); the float window starts from the replica write row REPL in `lw_ctrl` |
| DR-3 | SLEEP could make a runt clock edge | `wake_edges` (SLEEP falling 5 ns before, at and 0.5 ns after the CLK edge that issues a read, each with a read-back of all 16 words), row `wake_edges` | DR3_STATUS |
| DR-4 | access and wake benches could time the Q latch opening | `read_access` and `wake` preset Q by a read of the inverse word and take the last crossing of every bit; fault `sleep_header_off` must fail `wake_up` | DR4_STATUS |
| DR-5 | RBL was precharged only by clock pulses | `standby` prints `powerup_i_na` and `powerup_rbl_min_v` (power-up ramp with SLEEP = 1) and `entry_rbl_min_v` (sleep right after a read that discharged every RBL) | DR5_STATUS |
| DR-6 | the checkerboard could not see address faults or a missing Q latch | `checkerboard` in march order with D opposite in reads and Q checked through writes (`q_hold_errors`); fault `decoder_a3_stuck_high` must fail `checkerboard_tt` | DR6_STATUS |
| DR-7 | coupling between bitlines was not modelled | `lw_array` track order WBL, VVDDc, RBL, WBLB with RBL coupling capacitors; `checkerboard` prints `rbl_high_min_v` and `sense_trip_v` | DR7_STATUS |
| DR-8 | the run-time budget left out the sleep phases | sleep phases with CLK low and an explicit TMAX; the wake bench forces the rails to the worst bound; each bench's simulated time, steps and CPU seconds in the README | DR8_STATUS |
| DR-9 | extraction could give the decoder less load than its schematic | table of each decoder net's schematic load and extracted capacitance, read access on both | not built (layout step) |
