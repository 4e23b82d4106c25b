lazywake-regfile standby: standby current of the whole macro, asleep, data held (post.py)
* Power-up with SLEEP = 1 (supplies ramp from 0.3 VDD in 1 us; DR-5: current and lowest RBL), wake,
* write a pattern and an all-ones word, read it (every RBL discharges) and sleep right after it
* with CLK held low (DR-5). Explicit TMAX for the sleep phases (DR-8); the figure is the average
* VDD current over the last quarter of the sleep, printed beside the quarter before it, and split
* by block. At the end CLK runs for a few cycles with the macro still asleep, then stops, and RET
* rises for a retention window, whose last quarter gives each supply's current, the power and
* each block's power.
.include benches/stim/standby.sp
* Function bench: gear with the default reltol of 1e-3 keeps the 3,800-device transient inside
* its run-time budget; the figures are logic levels and averages.
.option method=gear reltol=1e-3
* The transient starts from an operating point at the start of the power-up ramp (0.3 VDD,
* SLEEP = 1): started from 0 V (uic), the simulator stops near 0.4 V (doc/failures.md).
.tran 0.1n {tstop} 0 {tmax}
.include netlist/lw_array.sp
.include benches/lw_rf16x16_blocks.sp
.include benches/harness.sp
* the macro with an ammeter on each block's supply (benches/blocks.py); VDD still feeds it whole
XDUT clk a0 a1 a2 a3 we en
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 sleep ret
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vddr vdd 0 lw_rf16x16_blocks
.include benches/probes.sp
.save i(v.xdut.vmarray) i(v.xdut.vmdecoder) i(v.xdut.vmcolumn) i(v.xdut.vmcontrol)
.save i(v.xdut.vmvv0) i(v.xdut.vmvv1) i(v.xdut.vmvv2) i(v.xdut.vmvv3) i(v.xdut.vmvv4) i(v.xdut.vmvv5) i(v.xdut.vmvv6) i(v.xdut.vmvv7)
.save i(v.xdut.vmvv8) i(v.xdut.vmvv9) i(v.xdut.vmvv10) i(v.xdut.vmvv11) i(v.xdut.vmvv12) i(v.xdut.vmvv13) i(v.xdut.vmvv14) i(v.xdut.vmvv15)
.save i(v.xdut.vmrcontrol) i(v.xdut.vmvret) v(xdut.vret)
.save v(xdut.vvdd0) v(xdut.vvdd1) v(xdut.vvdd2) v(xdut.vvdd3) v(xdut.vvdd4) v(xdut.vvdd5) v(xdut.vvdd6) v(xdut.vvdd7)
.save v(xdut.vvdd8) v(xdut.vvdd9) v(xdut.vvdd10) v(xdut.vvdd11) v(xdut.vvdd12) v(xdut.vvdd13) v(xdut.vvdd14) v(xdut.vvdd15)
* Charge meter: the VDD current integrated on 1 nF (1 V = 1 nC) by the simulator's own gear
* formula, so that the charge of each clock edge cancels over whole cycles. The trapezoid average
* of the sampled current does not cancel it: with CLK running in sleep at tt it read 53.0 nA where
* the meter reads 31.6 nA, and in the CLK-low window before it both read 30.66 nA.
* It starts after the operating point, which it must not touch.
VMETERON meter_on 0 pwl(0 0 1n 1)
BMETER 0 qdd I = -i(VDD) * v(meter_on)
CMETER qdd 0 1n
RMETER qdd 0 1e15
.save v(qdd)
.control
set wr_singlescale
set wr_vecnames
run
rusage time
rusage traniter
rusage tranpoints
wrdata waves.txt all
.endc
.end
