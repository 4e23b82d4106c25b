* What every macro bench runs: the macro in its harness, the probes, the transient that the
* bench's .tran line sets (stop time and largest step from its stimulus, benches/stim/BENCH.sp),
* and the waves written for benches/post.py. Included by each macro bench after its stimulus;
* each bench sets its own tolerances and its .tran line.
.include netlist/lw_array.sp
.include netlist/lw_rf16x16.sp
.include benches/harness.sp
.include benches/probes.sp
.control
set wr_singlescale
set wr_vecnames
run
rusage time
rusage traniter
rusage tranpoints
wrdata waves.txt all
.endc
