lazywake-regfile decoder: WLEN rising to the farthest word lines, with the array's word-line loads
* The decoder alone (its extraction when signoff/decoder.toml gives its layout) on ideal rails,
* VVDDd = VDD and VGNDd = VSS: the sleep switches are judged in their own configuration.
* The address goes from 0 to 15 at 10 ns, 3 ns before WLEN, so the WLEN path is timed alone;
* the address path (AQ to the last of PL3 and PH3 rising, and of PL0 and PH0 falling) is printed
* beside it.
* A read of word 15 (WLEN 13..21 ns), then a write of word 15 (WLEN 25..33 ns).

VDD vdd 0 {vdd}
VBUF vbuf 0 {vdd}

* inputs: unit PWLs scaled to vdd, 100 ps edges, through kit buffers
VUA ua 0 pwl(0 0 10n 0 10.1n 1)
VURD urd 0 pwl(0 0 10n 0 10.1n 1 22n 1 22.1n 0)
VUWR uwr 0 pwl(0 0 22n 0 22.1n 1)
VUWL uwl 0 pwl(0 0 13n 0 13.1n 1 21n 1 21.1n 0 25n 0 25.1n 1 33n 1 33.1n 0)
EA pa 0 ua 0 {vdd}
ERD prd 0 urd 0 {vdd}
EWR pwr 0 uwr 0 {vdd}
EWL pwl 0 uwl 0 {vdd}
XBA aq pa vbuf 0 sg13g2_buf_2
XBRD rden prd vbuf 0 sg13g2_buf_2
XBWR wren pwr vbuf 0 sg13g2_buf_2
XBWL wlen pwl vbuf 0 sg13g2_buf_2

* SLP held low by a buffer from ground
XBSL slp 0 vbuf 0 sg13g2_buf_2

XDUT aq aq aq aq wlen rden wren slp vdd 0
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ repl vdd 0 lw_decoder

* word-line loads as the drawn lw_array gives them (DR-15): 16 read-access gates (W 0.20 um) on a
* read word line, 32 write-access gates (W 0.30 um) on a write word line and on REPL, and the
* extracted wires
.include benches/array_loads.sp
.subckt lw_wl_load RWL WWL VSS
XR VSS RWL VSS VSS sg13_lv_nmos w=0.20u l=0.13u m=16
CR RWL VSS {c_rwl}
XW VSS WWL VSS VSS sg13_lv_nmos w=0.30u l=0.13u m=32
CW WWL VSS {c_wwl}
.ends lw_wl_load
XL0 rwl0 wwl0 0 lw_wl_load
XL1 rwl1 wwl1 0 lw_wl_load
XL2 rwl2 wwl2 0 lw_wl_load
XL3 rwl3 wwl3 0 lw_wl_load
XL4 rwl4 wwl4 0 lw_wl_load
XL5 rwl5 wwl5 0 lw_wl_load
XL6 rwl6 wwl6 0 lw_wl_load
XL7 rwl7 wwl7 0 lw_wl_load
XL8 rwl8 wwl8 0 lw_wl_load
XL9 rwl9 wwl9 0 lw_wl_load
XL10 rwl10 wwl10 0 lw_wl_load
XL11 rwl11 wwl11 0 lw_wl_load
XL12 rwl12 wwl12 0 lw_wl_load
XL13 rwl13 wwl13 0 lw_wl_load
XL14 rwl14 wwl14 0 lw_wl_load
XL15 rwl15 wwl15 0 lw_wl_load
XLP repr_load repl 0 lw_wl_load

.option method=gear reltol=1e-4
.tran 1p 40n 0 20p
.save v(vdd) v(aq) v(wlen) v(rwl15) v(wwl15) v(repl) v(rwl14) v(wwl14) v(xdut.pl3) v(xdut.ph3) v(xdut.pl0) v(xdut.ph0)

.control
run
let vhalf = v(vdd)[0] / 2
set vhalf = $&vhalf
meas tran t_aq when v(aq)=$vhalf rise=1
meas tran t_pl when v(xdut.pl3)=$vhalf rise=1
meas tran t_ph when v(xdut.ph3)=$vhalf rise=1
meas tran t_pl_old when v(xdut.pl0)=$vhalf fall=1
meas tran t_ph_old when v(xdut.ph0)=$vhalf fall=1
meas tran t_wlen_r when v(wlen)=$vhalf rise=1
meas tran t_wlen_w when v(wlen)=$vhalf rise=2
meas tran t_rwl when v(rwl15)=$vhalf rise=1
meas tran t_wwl when v(wwl15)=$vhalf rise=1
meas tran t_repl when v(repl)=$vhalf rise=1
meas tran other_wl_v max v(rwl14) from=10n to=40n
meas tran other_wwl_v max v(wwl14) from=10n to=40n
let t_rwl_ns = (t_rwl - t_wlen_r) * 1e9
let t_wwl_ns = (t_wwl - t_wlen_w) * 1e9
let t_repl_ns = (t_repl - t_wlen_w) * 1e9
let t_dec_ns = t_rwl_ns
if t_wwl_ns > t_dec_ns
  let t_dec_ns = t_wwl_ns
end
let t_addr_ns = (t_pl - t_aq) * 1e9
if t_ph > t_pl
  let t_addr_ns = (t_ph - t_aq) * 1e9
end
let t_addr_old_ns = (t_pl_old - t_aq) * 1e9
if t_ph_old > t_pl_old
  let t_addr_old_ns = (t_ph_old - t_aq) * 1e9
end
let other_wl_max_v = other_wl_v
if other_wwl_v > other_wl_max_v
  let other_wl_max_v = other_wwl_v
end
print t_dec_ns t_rwl_ns t_wwl_ns t_repl_ns t_addr_ns t_addr_old_ns other_wl_max_v
rusage time
rusage traniter
rusage tranpoints
.endc
.end
