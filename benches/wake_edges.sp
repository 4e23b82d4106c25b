lazywake-regfile wake_edges: SLEEP falling 5 ns before, at and 0.5 ns after CLK rising (post.py)
* Each wake issues a read at that CLK edge and is followed by a read-back of all 16 words, whose
* distinct data are stored by .ic; between the wakes the macro sleeps with CLK running. Prints
* the wrong bits over all reads (design review DR-3).
.include benches/stim/wake_edges.sp
* Function bench: trapezoidal integration damped by xmu 0.4, reltol 1e-3, as the checkerboard
* (doc/failures.md); at tt it reads 0 errors in 27 reads, as gear at reltol 1e-3 does, in 18,092
* Newton iterations for 21,708.
.option method=trap xmu=0.4 reltol=1e-3
* The transient starts from its initial conditions (uic): the cells as the stimulus sets them
* by .ic, every other node at 0 V with the supplies on, and a first idle cycle that loads the
* registers. An operating point of the whole macro did not converge in 20 minutes at ss_cold
* (doc/failures.md).
.tran 0.1n {tstop} 0 {tmax} uic
.include benches/macro_tran.sp
.end
