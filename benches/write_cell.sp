lazywake-regfile write_cell: one cell written at the far end of its word line, float on and off
* The written cell holds 0 and is written with 1 through its column's lw_colwrite. Its word line
* comes from a decoder row cell, and a second row cell is the replica (WWL as REPL, PL = PH = WWE)
* whose far end starts the float window in lw_ctrl_float, as in the macro. The same mismatch sample
* is run twice: with the float, then with the float block's WREN held low (FLT stays 0, the header
* stays on). One half-selected cell of the column, holding the opposite value, shows that the clamp
* keeps its data. Figures by benches/cellpost.py.

* lw_ctrl_float, lw_decoder_en and lw_decoder_row are subcircuits inside the files of lw_ctrl and
* lw_decoder
.include netlist/lw_ctrl.sp
.include netlist/lw_decoder.sp

* WLEN falls so that the far WWL stays above VDD/2 for 9.3 ns at ss_cold, as word 15 does in a
* write of the macro (read_access at ss_cold)
.param t_wlen_on=1.1n
.param t_wlen_off=9.6n

* supplies
VDD vdd 0 {vdd}
VBUF vbuf 0 {vdd}
VDDR vddr 0 {vddr}

* bench inputs through kit buffers
VU_CKI u_cki 0 pwl(0 0 0.1n 0 0.2n 1)
VU_WREN u_wren 0 pwl(0 0 0.3n 0 0.4n 1)
VU_WLEN u_wlen 0 pwl(0 0 {t_wlen_on} 0 {t_wlen_on+0.1n} 1 {t_wlen_off} 1 {t_wlen_off+0.1n} 0)
ECKI p_cki 0 u_cki 0 {vdd}
EWREN p_wren 0 u_wren 0 {vdd}
EFWREN p_fwren 0 u_wren 0 {vdd}
EWLEN p_wlen 0 u_wlen 0 {vdd}
XBCKI cki p_cki vbuf 0 sg13g2_buf_2
XBD d vbuf vbuf 0 sg13g2_buf_2
XBWREN wren p_wren vbuf 0 sg13g2_buf_2
XBFWREN fwren p_fwren vbuf 0 sg13g2_buf_2
XBWLEN wlen p_wlen vbuf 0 sg13g2_buf_2

* column write circuit and float window
XCW d cki wren flt 0 vdd wbl wblb vvddc vddr vdd 0 lw_colwrite
XFLT repl fwren vdd flt vdd 0 lw_ctrl_float

* write enable line, word line of the written cell, and the replica row
* The decoder rails VVDDd and VGNDd are tied to VDD and VSS: the sleep switches slow a row by
* under 5 %, and every row shares them, so REPL keeps its timing against WWL.
XEN wlen wren wwe vdd 0 vdd 0 lw_decoder_en
XROW vdd vdd 0 wwe rwl wwl vdd 0 vdd 0 lw_decoder_row
XREP wwe wwe 0 wwe rwl_rep repl vdd 0 vdd 0 lw_decoder_row

* cells
XCELL wwl wbl wblb rwl vdd vvddc vdd 0 lw_cell9t
XHALF 0 wbl wblb 0 vdd vvddc vdd 0 lw_cell9t
.ic v(xcell.s)=0 v(xcell.sb)={vdd} v(xhalf.s)=0 v(xhalf.sb)={vdd}

* loads of the blocks left out
* the other 30 write-access gates of the word, as the replica's far-end load in lw_array
XLWWL 0 wwl 0 0 sg13_lv_nmos w=0.30u l=0.13u m=30 as=0.102p ad=0.075p ps=1.28u pd=0.8u
* wire loads of the drawn array (DR-15), the coupling to the neighbour word line to ground
.include benches/array_loads.sp
CWWL wwl 0 {c_wwl}
* the replica's far-end load in lw_array: 32 write-access gates
XLREP 0 repl 0 0 sg13_lv_nmos w=0.30u l=0.13u m=32 as=0.102p ad=0.075p ps=1.28u pd=0.8u
CREP repl 0 {c_repl}
* the WWE inputs of the other 15 row cells (write NAND3 top device and its PMOS)
XLWWEN 0 wwe 0 0 sg13_lv_nmos w=1.00u l=0.13u m=15 as=0.15p ad=0.30p ps=1.3u pd=2.6u
XLWWEP vdd wwe vdd vdd sg13_lv_pmos w=0.40u l=0.13u m=15 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* wire load: write enable line along the 16 rows
CWWE wwe 0 8f
* the other 14 cells of the column on WBL and WBLB: write-access drains, word lines low
XLWBL wbl 0 0 0 sg13_lv_nmos w=0.30u l=0.13u m=14 as=0.075p ad=0.102p ps=0.8u pd=1.28u
XLWBLB wblb 0 0 0 sg13_lv_nmos w=0.30u l=0.13u m=14 as=0.075p ad=0.102p ps=0.8u pd=1.28u
CWBL wbl 0 {c_wbl}
CWBLB wblb 0 {c_wblb}
* the other 14 cells on VVDDc, each with one node high (hs) and one low: the on pull-up to the
* high node, the off pull-up to the low node, the pull-downs and the read-stack gates on hs
XLPON hs 0 vvddc vdd sg13_lv_pmos w=0.15u l=0.18u m=14 as=0.0555p ad=0.1005p ps=0.74u pd=1.34u
XLPOFF 0 hs vvddc vdd sg13_lv_pmos w=0.15u l=0.18u m=14 as=0.0555p ad=0.1005p ps=0.74u pd=1.34u
XLNOFF hs 0 0 0 sg13_lv_nmos w=0.30u l=0.18u m=14 as=0.2252p ad=0.075p ps=1.98u pd=0.8u
XLNON 0 hs 0 0 sg13_lv_nmos w=0.30u l=0.18u m=14 as=0.2252p ad=0.075p ps=1.98u pd=0.8u
* half the cells hold S high: two read-stack gates each
XLRD 0 hs 0 0 sg13_lv_nmos w=0.40u l=0.13u m=14 as=0.036p ad=0.053p ps=0.58u pd=0.7u
* wire load: VVDDc strap, and its coupling to the quiet RBL beside it
CVVDD vvddc 0 {c_vvdd_rest}
CVRBL vvddc vdd {c_vvdd_rbl}
* the other 15 header gates on FLT
XLFLT vdd flt vdd vdd sg13_lv_pmos w=1.0u l=0.13u m=15 as=0.29p ad=0.29p ps=2.6u pd=2.6u
* wire loads across the columns, with the other 15 columns' register clock and WRW inputs
CCKI cki 0 40f
CWREN wren 0 30f

* Default reltol: 1e-4 moved the flip by about 15 ps at sf_cold and doubled the run time.
.option method=gear
.save v(vdd) v(wwl) v(repl) v(flt) v(vvddc) v(wbl) v(wblb)
.save v(xcell.s) v(xcell.sb) v(xhalf.s) v(xhalf.sb)
* The runs end at 12.5 ns: the far WWL falls through VDD/2 about 11.3 ns in at ss_cold, and a slow
* decoder sample (ss_cold sample 35, once the retention devices moved the draws) only after 11.5 ns.
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 12.5n
wrdata write_float.txt all

* Same sample again with FLT held at 0: no reset, so every device keeps its draw
alter efwren gain=0
tran 0.1n 12.5n
rusage time
rusage traniter
rusage tranpoints
wrdata write_fixed.txt all
.endc
.end
