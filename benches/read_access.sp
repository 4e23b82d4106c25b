lazywake-regfile read_access: CLK rising to the last Q crossing, farthest word (benches/post.py)
* Writes word 0 and the farthest word (15) with inverse data, reads word 0 (Q preset, every bit
* will change, both polarities), then reads word 15: the last 50 % crossing of each Q bit before
* the next CLK edge, worst bit; Q checked at the end of the cycle (design review DR-4).
.include benches/stim/read_access.sp
* Timing bench: tight tolerances (gear, reltol 1e-4): the figure is a crossing time.
.option method=gear reltol=1e-4
.include benches/macro_tran.sp
.end
