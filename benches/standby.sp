lazywake-regfile standby: standby current of the whole macro, asleep, data held (post.py)
* Power-up with SLEEP = 1 (supplies ramp from 0.3 VDD in 1 us; DR-5: current and lowest RBL), wake,
* write a pattern and an all-ones word, read it (every RBL discharges) and sleep right after it
* with CLK held low (DR-5). Explicit TMAX for the sleep phases (DR-8); the figure is the average
* VDD current over the last quarter of the sleep, printed beside the quarter before it.
.include benches/stim/standby.sp
* Function bench: gear with the default reltol of 1e-3 keeps the 3,800-device transient inside
* its run-time budget; the figures are logic levels and averages.
.option method=gear reltol=1e-3
* The transient starts from an operating point at the start of the power-up ramp (0.3 VDD,
* SLEEP = 1): started from 0 V (uic), the simulator stops near 0.4 V (doc/failures.md).
.tran 0.1n {tstop} 0 {tmax}
.include benches/macro_tran.sp
.end
