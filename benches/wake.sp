lazywake-regfile wake: sleep release with a read issued at that edge, to correct Q (benches/post.py)
* Starts asleep (SLEEP = 1, CLK low) with the decoder rails at the worst sleep bound (VVDDd at
* VSS, VGNDd at VDD), the words stored and Q preset to the inverse of the farthest word, all by
* .ic (benches/stim/wake.sp). SLEEP falls at the CLK rising edge that issues the read of word 15:
* the last 50 % crossing of each Q bit, worst bit, from the later of the two edges (DR-4).
.include netlist/lw_array.sp
.include netlist/lw_rf16x16.sp
.include benches/harness.sp
.include benches/probes.sp
.include benches/stim/wake.sp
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
