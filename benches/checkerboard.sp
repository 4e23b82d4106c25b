lazywake-regfile checkerboard: march order at 50 MHz, 64 cycles (figures by benches/post.py)
* Write the checkerboard to words 0..15 ascending; then for each word ascending: read it, write
* its inverse, read that. D is driven to the opposite of the expected data in reads, and Q is
* checked unchanged through the writes (design review DR-6). Also prints the word-line and
* precharge overlaps (DR-1), the lowest high RBL during reads (DR-7) and the sense trip.
.include netlist/lw_array.sp
.include netlist/lw_rf16x16.sp
.include benches/harness.sp
.include benches/probes.sp
.include benches/stim/checkerboard.sp
* Sense trip: one more column read block, alone, with RBL swept by a source, latch transparent.
VTRIP rbl_trip 0 0
XTRIP rbl_trip vdd vdd q_trip vdd 0 lw_colread
.option method=gear reltol=1e-4
.tran 0.1n {tstop} 0 {tmax}
.control
set wr_singlescale
set wr_vecnames
run
rusage time
wrdata waves.txt all
let vtop = v(vdd)[length(v(vdd)) - 1]
dc vtrip 0 $&vtop 0.002
meas dc sense_trip_v find v(rbl_trip) when v(q_trip)=$&vtop/2 cross=1
let sense_trip_frac = sense_trip_v / vtop
print sense_trip_frac
.endc
.end
