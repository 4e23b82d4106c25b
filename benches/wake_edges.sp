lazywake-regfile wake_edges: SLEEP falling 5 ns before, at and 0.5 ns after CLK rising (post.py)
* The first two wakes issue reads of two words that hold inverse data, so every bit of Q moves.
* The last issues a write to word 15 after a clocked sleep cycle that presents a write to word 14.
* Words 14 and 15, all that a half-captured address can reach, are then read back. Prints the
* wrong bits over every read (DR-3).
.include benches/stim/wake_edges.sp
* Function bench on gear at reltol 1e-3: the damped trapezoid of the checkerboard stopped at
* ss_cold with a time step too small at 100.7 ns (doc/failures.md).
.option method=gear reltol=1e-3
* The transient starts from its initial conditions (uic): the cells as the stimulus sets them
* by .ic, every other node at 0 V with the supplies on, and a first idle cycle that loads the
* registers. An operating point of the whole macro did not converge in 20 minutes at ss_cold
* (doc/failures.md).
.tran 0.1n {tstop} 0 {tmax} uic
.include benches/macro_tran.sp
.end
