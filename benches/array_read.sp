lazywake-regfile array_read: the far word's read on the array alone, RWL15 rising to RBL0 at VDD/2
* Word 15 holds 1 in every column and the other 15 words hold 0, so every RBL discharges through
* its far cell while the 15 other cells of each column add their off read stacks. RBLs start
* precharged (.ic) and float, as after the precharge pulse.

VDD vdd 0 {vdd}
VBUF vbuf 0 {vdd}

* RWL15 driver as the decoder's row draws it, on true VDD; its input from a kit buffer
VURB urb 0 pwl(0 1 2n 1 2.1n 0)
ERB prb 0 urb 0 {vdd}
XBRB rb prb vbuf 0 sg13g2_buf_2
XPRD rwl15 rb vdd vdd sg13_lv_pmos w=2.40u l=0.13u ng=6 as=0.48p ad=0.36p ps=3.2u pd=1.8u
XNRD rwl15 rb 0 0 sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u

XARR 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 vdd 0 lw_array
.include benches/stim/array_read.sp

.option method=gear reltol=1e-4
.save v(vdd) v(rb) v(rwl15) v(rbl0)
.tran 10p 6n 0 20p uic
.control
run
let vtop = v(vdd)[0]
let vhalf = vtop / 2
set vhalf = $&vhalf
meas tran t_rbl trig v(rwl15) val=$vhalf rise=1 targ v(rbl0) val=$vhalf fall=1
let t_rbl_ns = t_rbl * 1e9
print t_rbl_ns
rusage time
rusage traniter
rusage tranpoints
.endc
.end
