lazywake-regfile wake_edges: SLEEP falling 5 ns before, at and 0.5 ns after CLK rising (post.py)
* Each wake issues a read at that CLK edge and is followed by a read-back of every word that a
* runt clock could have written (words 0 to 7), whose distinct data are stored by .ic; between
* the wakes the macro sleeps with CLK running. Prints the wrong bits over all reads (DR-3).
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
