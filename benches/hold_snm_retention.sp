lazywake-regfile hold_snm_retention: hold butterfly of one lw_cell9t on VDDR (SNM by benches/snm.py)
* As hold_snm, with VVDD at VDDR while the PMOS bulks stay on VDD, so the pull-ups carry
* VDD - VDDR of reverse body bias.
VDD vdd 0 {vdd}
VDDR vddr 0 {vddr}
VZ z 0 0
XC z z z z vdd vddr vdd 0 lw_cell9t
VFS fs 0 0
RFS fs xc.s 1m
VFSB fsb 0 0
RFSB fsb xc.sb 1e15
.control
set wr_singlescale
set wr_vecnames
op
let vtop = v(vddr)
set vtop = $&vtop
dc vfs 0 $vtop 0.002
wrdata vtc_s.txt v(xc.s) v(xc.sb)
alter rfs 1e15
alter rfsb 1m
dc vfsb 0 $vtop 0.002
wrdata vtc_sb.txt v(xc.sb) v(xc.s)
rusage time
rusage totiter
.endc
.end
