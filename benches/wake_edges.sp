lazywake-regfile wake_edges: SLEEP falling 5 ns before, at and 0.5 ns after CLK rising (post.py)
* Each wake issues a read at that CLK edge and is followed by a read-back of all 16 words, whose
* distinct data are stored by .ic; between the wakes the macro sleeps with CLK running. Prints
* the wrong bits over all reads (design review DR-3).
.include benches/stim/wake_edges.sp
* Function bench: gear with the default reltol of 1e-3 keeps the 3,800-device transient inside
* its run-time budget; the figures are logic levels and averages.
.option method=gear reltol=1e-3
.include benches/macro_tran.sp
.end
