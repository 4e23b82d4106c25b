lazywake-regfile decoder_sleep: what the super cut-off buys (leakage cut and delay loss)
* Two decoders with the array's word-line loads on the same input waveforms: DEC on its sleep
* switches (lw_sleep), as in the macro, and REF on ideal rails (VVDDd = VDD, VGNDd = VSS).
* Idle awake (CLK low, EN = 0), one read and one write of word 15, then sleep with CLK low.
* Printed: DEC's leakage idle awake and asleep (late window, and the window before it to show it
* has settled), the cut in percent, and the delay from WLEN rising to the farthest RWL and WWL in
* DEC and in REF, with the loss in percent.

* supplies: DEC with its switches, REF, and the input drivers each on its own source
VDDD vddd 0 {vdd}
VDDR vddr 0 {vdd}
VBUF vbuf 0 {vdd}

* inputs (unit PWL scaled to vdd, 100 ps edges, through kit buffers)
.param t_read=100n t_write=120n t_sleep=150n t_stop=150u
* address 15 from the start; RDEN at 100 ns, WLEN 102..110 ns; WREN at 120 ns, WLEN 122..130 ns
* the corners of this PWL are time points inside the idle window
VUA ua 0 pwl(0 1 60n 1 95n 1)
VURD urd 0 pwl(0 0 {t_read} 0 {t_read+0.1n} 1 {t_read+12n} 1 {t_read+12.1n} 0)
VUWR uwr 0 pwl(0 0 {t_write} 0 {t_write+0.1n} 1 {t_write+12n} 1 {t_write+12.1n} 0)
VUWL uwl 0 pwl(0 0 {t_read+2n} 0 {t_read+2.1n} 1 {t_read+10n} 1 {t_read+10.1n} 0
+ {t_write+2n} 0 {t_write+2.1n} 1 {t_write+10n} 1 {t_write+10.1n} 0)
VUSL usl 0 pwl(0 0 {t_sleep} 0 {t_sleep+0.1n} 1)
VUSB usb 0 pwl(0 1 {t_sleep} 1 {t_sleep+0.1n} 0)
EA pa 0 ua 0 {vdd}
ERD prd 0 urd 0 {vdd}
EWR pwr 0 uwr 0 {vdd}
EWL pwl 0 uwl 0 {vdd}
ESL psl 0 usl 0 {vdd}
ESB psb 0 usb 0 {vdd}
XBA aq pa vbuf 0 sg13g2_buf_2
XBRD rden prd vbuf 0 sg13g2_buf_2
XBWR wren pwr vbuf 0 sg13g2_buf_2
XBWL wlen pwl vbuf 0 sg13g2_buf_2
XBSL slp psl vbuf 0 sg13g2_buf_2
XBSB slpb psb vbuf 0 sg13g2_buf_2

* decoder on its switches
XSW slpb vvdd_d vgnd_d vddd 0 lw_sleep
XDEC aq aq aq aq wlen rden wren slp vvdd_d vgnd_d
+ drwl0 drwl1 drwl2 drwl3 drwl4 drwl5 drwl6 drwl7 drwl8 drwl9 drwl10 drwl11 drwl12 drwl13 drwl14 drwl15
+ dwwl0 dwwl1 dwwl2 dwwl3 dwwl4 dwwl5 dwwl6 dwwl7 dwwl8 dwwl9 dwwl10 dwwl11 dwwl12 dwwl13 dwwl14 dwwl15
+ drepl vddd 0 lw_decoder

* decoder on ideal rails
XREF aq aq aq aq wlen rden wren slp vddr 0
+ rrwl0 rrwl1 rrwl2 rrwl3 rrwl4 rrwl5 rrwl6 rrwl7 rrwl8 rrwl9 rrwl10 rrwl11 rrwl12 rrwl13 rrwl14 rrwl15
+ rwwl0 rwwl1 rwwl2 rwwl3 rwwl4 rwwl5 rwwl6 rwwl7 rwwl8 rwwl9 rwwl10 rwwl11 rwwl12 rwwl13 rwwl14 rwwl15
+ rrepl vddr 0 lw_decoder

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
XLd0 drwl0 dwwl0 0 lw_wl_load
XLd1 drwl1 dwwl1 0 lw_wl_load
XLd2 drwl2 dwwl2 0 lw_wl_load
XLd3 drwl3 dwwl3 0 lw_wl_load
XLd4 drwl4 dwwl4 0 lw_wl_load
XLd5 drwl5 dwwl5 0 lw_wl_load
XLd6 drwl6 dwwl6 0 lw_wl_load
XLd7 drwl7 dwwl7 0 lw_wl_load
XLd8 drwl8 dwwl8 0 lw_wl_load
XLd9 drwl9 dwwl9 0 lw_wl_load
XLd10 drwl10 dwwl10 0 lw_wl_load
XLd11 drwl11 dwwl11 0 lw_wl_load
XLd12 drwl12 dwwl12 0 lw_wl_load
XLd13 drwl13 dwwl13 0 lw_wl_load
XLd14 drwl14 dwwl14 0 lw_wl_load
XLd15 drwl15 dwwl15 0 lw_wl_load
XLdP drepr_load drepl 0 lw_wl_load
XLr0 rrwl0 rwwl0 0 lw_wl_load
XLr1 rrwl1 rwwl1 0 lw_wl_load
XLr2 rrwl2 rwwl2 0 lw_wl_load
XLr3 rrwl3 rwwl3 0 lw_wl_load
XLr4 rrwl4 rwwl4 0 lw_wl_load
XLr5 rrwl5 rwwl5 0 lw_wl_load
XLr6 rrwl6 rwwl6 0 lw_wl_load
XLr7 rrwl7 rwwl7 0 lw_wl_load
XLr8 rrwl8 rwwl8 0 lw_wl_load
XLr9 rrwl9 rwwl9 0 lw_wl_load
XLr10 rrwl10 rwwl10 0 lw_wl_load
XLr11 rrwl11 rwwl11 0 lw_wl_load
XLr12 rrwl12 rwwl12 0 lw_wl_load
XLr13 rrwl13 rwwl13 0 lw_wl_load
XLr14 rrwl14 rwwl14 0 lw_wl_load
XLr15 rrwl15 rwwl15 0 lw_wl_load
XLrP rrepr_load rrepl 0 lw_wl_load

.option method=gear reltol=1e-4
.tran 0.1n {t_stop} 0 100n
.save v(vddd) v(wlen) v(drwl15) v(dwwl15) v(rrwl15) v(rwwl15) v(drepl) v(rrepl) v(vvdd_d) v(vgnd_d) i(VDDD)

.control
run
let vhalf = v(vddd)[0] / 2
set vhalf = $&vhalf
meas tran i_idle_a avg i(VDDD) from=60n to=95n
meas tran i_sleep_a avg i(VDDD) from=112u to=149u
meas tran i_early_a avg i(VDDD) from=75u to=112u
meas tran vvddd_sleep_v find v(vvdd_d) at=149u
meas tran vgndd_sleep_v find v(vgnd_d) at=149u
meas tran t_wlen_r when v(wlen)=$vhalf rise=1
meas tran t_wlen_w when v(wlen)=$vhalf rise=2
meas tran t_dec_r when v(drwl15)=$vhalf rise=1
meas tran t_ref_r when v(rrwl15)=$vhalf rise=1
meas tran t_dec_w when v(dwwl15)=$vhalf rise=1
meas tran t_ref_w when v(rwwl15)=$vhalf rise=1
let i_idle_na = -i_idle_a * 1e9
let i_sleep_na = -i_sleep_a * 1e9
let i_sleep_early_na = -i_early_a * 1e9
let cut_pct = (1 - i_sleep_na / i_idle_na) * 100
let t_rwl_ns = (t_dec_r - t_wlen_r) * 1e9
let t_rwl_ideal_ns = (t_ref_r - t_wlen_r) * 1e9
let t_wwl_ns = (t_dec_w - t_wlen_w) * 1e9
let t_wwl_ideal_ns = (t_ref_w - t_wlen_w) * 1e9
let loss_rwl_pct = (t_rwl_ns / t_rwl_ideal_ns - 1) * 100
let loss_wwl_pct = (t_wwl_ns / t_wwl_ideal_ns - 1) * 100
let loss_pct = loss_wwl_pct
if loss_rwl_pct > loss_wwl_pct
  let loss_pct = loss_rwl_pct
end
print i_idle_na i_sleep_na i_sleep_early_na cut_pct vvddd_sleep_v vgndd_sleep_v
print t_rwl_ns t_rwl_ideal_ns t_wwl_ns t_wwl_ideal_ns loss_rwl_pct loss_wwl_pct loss_pct
rusage time
rusage traniter
rusage tranpoints
.endc
.end
