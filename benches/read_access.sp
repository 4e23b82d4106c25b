lazywake-regfile read_access: CLK rising to the last Q crossing, farthest word (benches/post.py)
* Writes word 0 and the farthest word (15) with inverse data, reads word 0 (Q preset, every bit
* will change, both polarities), then reads word 15: the last 50 % crossing of each Q bit before
* the next CLK edge, worst bit; Q checked at the end of the cycle (design review DR-4).
.include netlist/lw_array.sp
.include netlist/lw_rf16x16.sp
.include benches/harness.sp
.include benches/probes.sp
.include benches/stim/read_access.sp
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
