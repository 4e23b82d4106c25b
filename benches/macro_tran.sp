* The transient every macro bench runs: the macro in its harness, the probes, one .tran whose
* stop time and largest step come from the bench's stimulus (benches/stim/BENCH.sp), and the
* waves written for benches/post.py. Included by each macro bench after its stimulus; each
* bench sets its own tolerances. The transient starts from its initial conditions (uic): the
* cells and anything else the stimulus sets by .ic, every other node at 0 V with the supplies
* on, and a first idle cycle that loads the registers. An operating point of the whole macro
* took gmin stepping for over 20 minutes at ss_cold (docs/failures.md).
.include netlist/lw_array.sp
.include netlist/lw_rf16x16.sp
.include benches/harness.sp
.include benches/probes.sp
.tran 0.1n {tstop} 0 {tmax} uic
.control
set wr_singlescale
set wr_vecnames
run
rusage time
rusage traniter
rusage tranpoints
wrdata waves.txt all
.endc
