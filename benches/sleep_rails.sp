lazywake-regfile sleep_rails: decoder rails back from the worst sleep bound after SLPB rises
* lw_sleep alone with the decoder's VVDDd and VGNDd capacitance as loads. The bench holds VVDDd
* at VSS and VGNDd at VDD (the worst bound a long sleep can leave) until 0.5 ns before SLPB rises,
* as benches/wake.sp does in the macro. Printed: the time from SLPB crossing VDD/2 to VVDDd
* reaching 0.95 VDD and to VGNDd reaching 0.05 VDD, and the later of the two.

VDD vdd 0 {vdd}
VBUF vbuf 0 {vdd}

* decoder rail loads: the extraction of layout/lw_decoder.py, awake, 398 fF on VVDDd and 210 fF on
* VGNDd (signoff sim signoff/decoder.toml decoder_rails --corner tt; 397 and 209 fF at ss_cold)
.param c_vvddd=0.40p c_vgndd=0.21p
CVV vvddd 0 {c_vvddd}
CVG vgndd 0 {c_vgndd}

* SLPB rises at 5 ns through a kit buffer, as lw_ctrl's SLPB inverter drives it
VUS us 0 pwl(0 0 5n 0 5.1n 1)
ES ps 0 us 0 {vdd}
XBS slpb ps vbuf 0 sg13g2_buf_2

* worst sleep bound until 4.5 ns
VUR ur 0 pwl(0 1 4.4n 1 4.5n 0)
SRV vvddd 0 ur 0 lw_rail_force
SRG vgndd vdd ur 0 lw_rail_force
.model lw_rail_force sw(vt=0.5 vh=0.1 ron=100 roff=1e12)

XSW slpb vvddd vgndd vdd 0 lw_sleep

.option method=gear reltol=1e-4
.tran 1p 15n 0 20p uic
.save v(slpb) v(vvddd) v(vgndd) v(xsw.hg) v(xsw.fg) v(vdd)

.control
run
let vtop = v(vdd)[0]
let vhalf = vtop / 2
let vhigh = 0.95 * vtop
let vlow = 0.05 * vtop
set vhalf = $&vhalf
set vhigh = $&vhigh
set vlow = $&vlow
meas tran t_slpb when v(slpb)=$vhalf rise=1
meas tran t_vvddd when v(vvddd)=$vhigh rise=1
meas tran t_vgndd when v(vgndd)=$vlow fall=1
let t_vvddd_ns = (t_vvddd - t_slpb) * 1e9
let t_vgndd_ns = (t_vgndd - t_slpb) * 1e9
let t_rail_ns = t_vvddd_ns
if t_vgndd_ns > t_vvddd_ns
  let t_rail_ns = t_vgndd_ns
end
print t_vvddd_ns t_vgndd_ns t_rail_ns
.endc
.end
