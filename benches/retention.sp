lazywake-regfile retention: exit from retention, the wake read after it, and every word read back (benches/post.py)
* Reads word 0 (Q preset to the inverse of word 15), sleeps with CLK low and enters retention a
* cycle later (DR-17). While U_HOLD is 1 the bench's switches hold every VVDDc at VDDR, which the
* retention switches, gated at VDD, do not reach by themselves at VDD = 0.9 V (they stop near
* VDD - Vtn); they let go 20 ns before a clocked cycle in retention, at whose falling edge RET and
* SLEEP fall. The next rising edge reads word 15, then every other word is read
* (benches/stim/retention.sp).
.include benches/stim/retention.sp
* Timing bench: tight tolerances (gear, reltol 1e-4): t_ret_exit and the wake read are crossing times.
.option method=gear reltol=1e-4
* Starts from initial conditions (uic), as the wake bench does.
.tran 0.1n {tstop} 0 {tmax} uic
SHOLD0 xdut.vvdd0 vddr U_HOLD 0 lw_rail_force
SHOLD1 xdut.vvdd1 vddr U_HOLD 0 lw_rail_force
SHOLD2 xdut.vvdd2 vddr U_HOLD 0 lw_rail_force
SHOLD3 xdut.vvdd3 vddr U_HOLD 0 lw_rail_force
SHOLD4 xdut.vvdd4 vddr U_HOLD 0 lw_rail_force
SHOLD5 xdut.vvdd5 vddr U_HOLD 0 lw_rail_force
SHOLD6 xdut.vvdd6 vddr U_HOLD 0 lw_rail_force
SHOLD7 xdut.vvdd7 vddr U_HOLD 0 lw_rail_force
SHOLD8 xdut.vvdd8 vddr U_HOLD 0 lw_rail_force
SHOLD9 xdut.vvdd9 vddr U_HOLD 0 lw_rail_force
SHOLD10 xdut.vvdd10 vddr U_HOLD 0 lw_rail_force
SHOLD11 xdut.vvdd11 vddr U_HOLD 0 lw_rail_force
SHOLD12 xdut.vvdd12 vddr U_HOLD 0 lw_rail_force
SHOLD13 xdut.vvdd13 vddr U_HOLD 0 lw_rail_force
SHOLD14 xdut.vvdd14 vddr U_HOLD 0 lw_rail_force
SHOLD15 xdut.vvdd15 vddr U_HOLD 0 lw_rail_force
.save v(xdut.vvdd0) v(xdut.vvdd1) v(xdut.vvdd2) v(xdut.vvdd3) v(xdut.vvdd4) v(xdut.vvdd5) v(xdut.vvdd6) v(xdut.vvdd7)
.save v(xdut.vvdd8) v(xdut.vvdd9) v(xdut.vvdd10) v(xdut.vvdd11) v(xdut.vvdd12) v(xdut.vvdd13) v(xdut.vvdd14) v(xdut.vvdd15)
.save v(xdut.reti) v(xdut.retn) v(xdut.vret)
.include benches/macro_tran.sp
.end
