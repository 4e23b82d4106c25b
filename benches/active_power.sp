lazywake-regfile active_power: alternating writes and reads at 50 MHz (benches/post.py)
* Words 0 and 1 hold 0x0000 and 0xFFFF; writes of 0xFFFF and 0x0000 alternate into words 2 and 3
* with reads of words 0 and 1 between them, so every D, WBL, RBL and Q bit toggles. Average power
* of the macro's own VDD source over the measured cycles.
.include benches/stim/active_power.sp
* Function bench: gear with the default reltol of 1e-3 keeps the 3,800-device transient inside
* its run-time budget; the figures are logic levels and averages.
.option method=gear reltol=1e-3
* The transient starts from its initial conditions (uic): the cells as the stimulus sets them
* by .ic, every other node at 0 V with the supplies on, and a first idle cycle that loads the
* registers. An operating point of the whole macro did not converge in 20 minutes at ss_cold
* (doc/failures.md).
.tran 0.1n {tstop} 0 {tmax} uic
.include benches/macro_tran.sp
.end
