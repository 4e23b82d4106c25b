lazywake-regfile supply_states: VDDR's current with VDD off, ramping and on (benches/post.py)
* VDDR held at 0.66 V, every input low (RET = 0), VDD swept from 0 V to vdd and back in one sweep
* of operating points, each from the one before: a ramp slow enough for every node to settle, as a
* PMIC's is. A transient ramp from 0 V stops with a time step too small near 0.23 V in the kit
* input buffers, and a second sweep down starts from an operating point at vdd that does not
* converge at tt (doc/failures.md).
.include benches/stim/supply_states.sp
.include netlist/lw_array.sp
.include netlist/lw_rf16x16.sp
.include benches/harness.sp
XDUT clk a0 a1 a2 a3 we en
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 sleep ret
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddr vdd 0 lw_rf16x16
.control
set wr_singlescale
set wr_vecnames
dc VU_SWEEP 0 2 0.025
wrdata sweep.txt v(vdd) i(vdd) v(vddr) i(vddr) v(xdut.vvdd0) v(xdut.vvdd15) v(xdut.vret) v(xdut.reti) v(xdut.flt)
rusage time
rusage totiter
.endc
.end
