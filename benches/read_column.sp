lazywake-regfile read_column: one column of 16 cells and its lw_colread, read time and RBL margin
* Cycle 1 reads cell 0, which holds 1 and discharges RBL: RWL0 to SO is the read time. Cycle 2
* reads cell 1, which holds 0, while the other 15 cells hold 1 and leak into RBL through their
* off read-access devices for a whole word-line window: the lowest RBL against the sense trip of
* the same instance, taken after the transient by a DC sweep of RBL with the precharge off and
* the latch open. PCHB, QLE and the word lines come through kit buffers, timed as lw_ctrl and
* the decoder time them. Figures by benches/cellpost.py.

* supplies
VDD vdd 0 {vdd}
VBUF vbuf 0 {vdd}

* bench inputs through kit buffers
* At t = 0 the precharge is off and the latch open: the DC sweep of the sense trip runs there.
* Each word line stays high 9 ns, as a read word line of the macro does (9.2 ns at ss_cold).
VU_PCHB u_pchb 0 pwl(0 1 0.2n 1 0.3n 0 1.2n 0 1.3n 1 11.2n 1 11.3n 0 12.2n 0 12.3n 1)
VU_QLE u_qle 0 pwl(0 1 0.1n 1 0.2n 0 1.3n 0 1.4n 1 11.1n 1 11.2n 0 12.3n 0 12.4n 1 22.1n 1 22.2n 0)
VU_RWL0 u_rwl0 0 pwl(0 0 1.6n 0 1.7n 1 10.6n 1 10.7n 0)
VU_RWL1 u_rwl1 0 pwl(0 0 12.6n 0 12.7n 1 21.6n 1 21.7n 0)
EPCHB p_pchb 0 u_pchb 0 {vdd}
EQLE p_qle 0 u_qle 0 {vdd}
ERWL0 p_rwl0 0 u_rwl0 0 {vdd}
ERWL1 p_rwl1 0 u_rwl1 0 {vdd}
XBPCHB pchb p_pchb vbuf 0 sg13g2_buf_2
XBQLE qle p_qle vbuf 0 sg13g2_buf_2
XBRWL0 rwl0 p_rwl0 vbuf 0 sg13g2_buf_2
XBRWL1 rwl1 p_rwl1 vbuf 0 sg13g2_buf_2

* column read circuit
XCR rbl pchb qle q vdd 0 lw_colread
CQ q 0 20f

* the column's 16 cells; write ports parked (word lines low, WBL and WBLB low), VVDDc at VDD
XC0 0 0 0 rwl0 rbl vdd vdd 0 lw_cell9t
XC1 0 0 0 rwl1 rbl vdd vdd 0 lw_cell9t
XC2 0 0 0 0 rbl vdd vdd 0 lw_cell9t
XC3 0 0 0 0 rbl vdd vdd 0 lw_cell9t
XC4 0 0 0 0 rbl vdd vdd 0 lw_cell9t
XC5 0 0 0 0 rbl vdd vdd 0 lw_cell9t
XC6 0 0 0 0 rbl vdd vdd 0 lw_cell9t
XC7 0 0 0 0 rbl vdd vdd 0 lw_cell9t
XC8 0 0 0 0 rbl vdd vdd 0 lw_cell9t
XC9 0 0 0 0 rbl vdd vdd 0 lw_cell9t
XC10 0 0 0 0 rbl vdd vdd 0 lw_cell9t
XC11 0 0 0 0 rbl vdd vdd 0 lw_cell9t
XC12 0 0 0 0 rbl vdd vdd 0 lw_cell9t
XC13 0 0 0 0 rbl vdd vdd 0 lw_cell9t
XC14 0 0 0 0 rbl vdd vdd 0 lw_cell9t
XC15 0 0 0 0 rbl vdd vdd 0 lw_cell9t
.ic v(xc0.s)={vdd} v(xc0.sb)=0 v(xc1.s)=0 v(xc1.sb)={vdd}
.ic v(xc2.s)={vdd} v(xc2.sb)=0 v(xc3.s)={vdd} v(xc3.sb)=0 v(xc4.s)={vdd} v(xc4.sb)=0
.ic v(xc5.s)={vdd} v(xc5.sb)=0 v(xc6.s)={vdd} v(xc6.sb)=0 v(xc7.s)={vdd} v(xc7.sb)=0
.ic v(xc8.s)={vdd} v(xc8.sb)=0 v(xc9.s)={vdd} v(xc9.sb)=0 v(xc10.s)={vdd} v(xc10.sb)=0
.ic v(xc11.s)={vdd} v(xc11.sb)=0 v(xc12.s)={vdd} v(xc12.sb)=0 v(xc13.s)={vdd} v(xc13.sb)=0
.ic v(xc14.s)={vdd} v(xc14.sb)=0 v(xc15.s)={vdd} v(xc15.sb)=0
.ic v(rbl)={vdd}

* loads of the blocks left out
* wire loads of the drawn array (DR-15): RBL to its own column's VVDDc (at VDD in reads), and the
* rest (WBLB, the word lines and VSS beside it) to ground
.include benches/array_loads.sp
CRBL rbl 0 {c_rbl_rest}
CRBLV rbl vdd {c_rbl_vvdd}
* the other 15 read-access gates of each word, in the other columns
XLRWL0 0 rwl0 0 0 sg13_lv_nmos w=0.20u l=0.13u m=15 as=0.053p ad=0.104p ps=0.7u pd=1.34u
XLRWL1 0 rwl1 0 0 sg13_lv_nmos w=0.20u l=0.13u m=15 as=0.053p ad=0.104p ps=0.7u pd=1.34u
* wire load: read word lines across the 16 columns
CRWL0 rwl0 0 {c_rwl}
CRWL1 rwl1 0 {c_rwl}
* the other 15 columns' precharge gates and latch enables, with the wires across the columns
CPCHB pchb 0 42f
CQLE qle 0 50f

* sense trip: RBL forced through 1 mOhm in the DC sweep alone (1e15 Ohm from VDD in the transient)
VFORCE force 0 {vdd}
RFORCE force rbl 1e15

* Default reltol: 1e-4 moved the read time by 3 ps at ss_cold and doubled the run time.
.option method=gear
.save v(vdd) v(rwl0) v(rwl1) v(qle) v(rbl) v(xcr.so) v(q)
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 22.6n
wrdata read_cycles.txt all

alter rforce 1m
let vtop = v(vdd)[0]
set vtop = $&vtop
dc vforce 0 $vtop 0.01
wrdata read_trip.txt v(rbl) v(xcr.so)
rusage time
rusage traniter
rusage tranpoints
.endc
.end
