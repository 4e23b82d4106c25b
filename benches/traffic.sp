lazywake-regfile traffic: random reads, writes and idle cycles at 50 MHz (benches/post.py)
* Prints the wrong bits over every read. Outside CI: make traffic runs it at every corner.
.include benches/stim/traffic.sp
* Function bench: gear at reltol 1e-3, as the checkerboard (README, "How the benches run").
.option method=gear reltol=1e-3
* The transient starts from its initial conditions (uic), as the other macro benches do.
.tran 0.1n {tstop} 0 {tmax} uic
.include benches/macro_tran.sp
.end
