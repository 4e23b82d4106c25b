* What every macro bench runs: the macro in its harness, the probes, the transient that the
* bench's .tran line sets (stop time and largest step from its stimulus, benches/stim/BENCH.sp),
* and the waves written for benches/post.py. Included by each macro bench after its stimulus;
* each bench sets its own tolerances and its .tran line.
.include netlist/lw_array.sp
.include netlist/lw_rf16x16.sp
.include benches/harness.sp
XDUT clk a0 a1 a2 a3 we en
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 sleep ret
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddr vdd 0 lw_rf16x16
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
