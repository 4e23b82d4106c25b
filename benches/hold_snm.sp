lazywake-regfile hold_snm: hold butterfly of one lw_cell9t (SNM by benches/snm.py)
* Hold: WWL = RWL = 0, WBL and WBLB parked low, RBL at VDD, VVDD at VDD. Both half transfer
* curves come from the same instance (so from the same mismatch sample): first S is forced
* through a 1 mOhm source and SB read, then that source is cut (1e15 Ohm) and SB forced.
VDD vdd 0 {vdd}
VZ z 0 0
XC z z z z vdd vdd vdd 0 lw_cell9t
VFS fs 0 0
RFS fs xc.s 1m
VFSB fsb 0 0
RFSB fsb xc.sb 1e15
.control
set wr_singlescale
set wr_vecnames
op
let vtop = v(vdd)
set vtop = $&vtop
dc vfs 0 $vtop 0.002
wrdata vtc_s.txt v(xc.s) v(xc.sb)
alter rfs 1e15
alter rfsb 1m
dc vfsb 0 $vtop 0.002
wrdata vtc_sb.txt v(xc.sb) v(xc.s)
.endc
.end
