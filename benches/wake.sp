lazywake-regfile wake: sleep release with a read issued at that edge, to correct Q (benches/post.py)
* Reads word 0 (the inverse of word 15: Q preset so that every bit of the wake read changes),
* sleeps with CLK low while the harness holds the decoder rails at the worst sleep bound (VVDDd
* at VSS, VGNDd at VDD) until 0.5 ns before the CLK rising edge at which SLEEP falls and which
* issues the read of word 15 (benches/stim/wake.sp):
* the last 50 % crossing of each Q bit, worst bit, from the later of the two edges (DR-4).
.include benches/stim/wake.sp
* Timing bench: tight tolerances (gear, reltol 1e-4): the figure is a crossing time.
.option method=gear reltol=1e-4
* The transient starts from its initial conditions (uic): the cells as the stimulus sets them
* by .ic, every other node at 0 V with the supplies on, and a first idle cycle that loads the
* registers. An operating point of the whole macro did not converge in 20 minutes at ss_cold
* (doc/failures.md).
.tran 0.1n {tstop} 0 {tmax} uic
.include benches/macro_tran.sp
.end
