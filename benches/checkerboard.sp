lazywake-regfile checkerboard: march order at 50 MHz, 64 cycles (figures by benches/post.py)
* Write the checkerboard to words 0..15 ascending; then for each word ascending: read it, write
* its inverse, read that. D is driven to the opposite of the expected data in reads, and Q is
* checked unchanged through the writes (design review DR-6). Also prints the word-line and
* precharge overlaps (DR-1), the lowest high RBL during reads (DR-7) and the sense trip.
.include benches/stim/checkerboard.sp
* Function bench: gear at reltol 1e-3. The damped trapezoid that ran the landed macro stopped
* with a time step too small at the end of a precharge pulse once the array was drawn
* (doc/failures.md). The figures are logic levels and averages.
.option method=gear reltol=1e-3
* The transient starts from its initial conditions (uic): the cells as the stimulus sets them
* by .ic, every other node at 0 V with the supplies on, and a first idle cycle that loads the
* registers. An operating point of the whole macro did not converge in 20 minutes at ss_cold
* (doc/failures.md).
.tran 0.1n {tstop} 0 {tmax} uic
.include benches/macro_tran.sp
* Sense trip: one more column read block, alone, precharge off and latch transparent, with its
* RBL ramped by a source from VDD to 0 V over the whole transient (under 1 mV/ns): the RBL
* voltage where its Q last rises through VDD/2. This slow-ramp trip is the macro's sense trip, one
* figure a corner: it takes the latch input's own threshold on SO into account, so at ss_cold,
* where SO rises slowly near its DC trip, it reads below the DC sweep of SO alone that
* read_column and model_access use. (The DC sweep of the whole deck did not converge at
* ss_cold: doc/failures.md.)
VTRIP rbl_trip 0 pwl(0 {vdd} {tstop} 0)
XTRIP rbl_trip vdd vdd q_trip vdd 0 lw_colread
.save v(rbl_trip) v(q_trip)
.control
let vtop = v(vdd)[length(v(vdd)) - 1]
let vhalf = vtop / 2
set vhalf = $&vhalf
meas tran sense_trip_v find v(rbl_trip) when v(q_trip)=$vhalf rise=last
let sense_trip_frac = sense_trip_v / vtop
print sense_trip_frac
.endc
.end
