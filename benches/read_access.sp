lazywake-regfile read_access: CLK rising to the last Q crossing, farthest word (benches/post.py)
* Writes word 0 and the farthest word (15) with inverse data, reads word 0 (Q preset, every bit
* will change, both polarities), then reads word 15: the last 50 % crossing of each Q bit before
* the next CLK edge, worst bit; Q checked at the end of the cycle (design review DR-4).
.include benches/stim/read_access.sp
* Timing bench: tight tolerances (gear, reltol 1e-4): the figure is a crossing time.
.option method=gear reltol=1e-4
* The transient starts from its initial conditions (uic): the cells as the stimulus sets them
* by .ic, every other node at 0 V with the supplies on, and a first idle cycle that loads the
* registers. An operating point of the whole macro did not converge in 20 minutes at ss_cold
* (doc/failures.md).
.tran 0.1n {tstop} 0 {tmax} uic
.include benches/macro_tran.sp
.end
