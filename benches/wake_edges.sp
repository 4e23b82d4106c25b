lazywake-regfile wake_edges: SLEEP falling 5 ns before, at and 0.5 ns after CLK rising (post.py)
* Each wake issues a read at that CLK edge and is followed by a read-back of all 16 words, whose
* distinct data are stored by .ic; between the wakes the macro sleeps with CLK running. Prints
* the wrong bits over all reads (design review DR-3).
.include netlist/lw_array.sp
.include netlist/lw_rf16x16.sp
.include benches/harness.sp
.include benches/probes.sp
.include benches/stim/wake_edges.sp
.option method=gear reltol=1e-4
.tran 0.1n {tstop} 0 {tmax}
.control
set wr_singlescale
set wr_vecnames
run
rusage time
wrdata waves.txt all
.endc
.end
