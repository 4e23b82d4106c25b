* Bench harness of lazywake-regfile: supplies, input drivers and the Q loads of the macro XDUT,
* which the including deck instantiates (benches/macro_tran.sp; standby its own copy).
* Every input comes from a unit-amplitude PWL (benches/stim/BENCH.sp) scaled to {vdd}, with
* 100 ps edges, through a kit sg13g2_buf_2 fed from {vdd} by its own source EBUF. The macro's
* VDD comes through the ammeter VDD alone, so its current and power are read there only; VDDR
* comes from its own source at vddr_bench (the corner's vddr unless the bench holds it).
* Each Q carries 20 fF.
* Both supplies follow U_SUPPLY (1 but in a power-up or power-down ramp).
ESUPPLY supply 0 U_SUPPLY 0 {vdd}
VDD vdd supply 0
EBUF vbuf 0 U_SUPPLY 0 {vdd}
VDDR vddr 0 {vddr_bench}
ECLK p_clk 0 U_CLK 0 {vdd}
EA0 p_a0 0 U_A0 0 {vdd}
EA1 p_a1 0 U_A1 0 {vdd}
EA2 p_a2 0 U_A2 0 {vdd}
EA3 p_a3 0 U_A3 0 {vdd}
EWE p_we 0 U_WE 0 {vdd}
EEN p_en 0 U_EN 0 {vdd}
ESLEEP p_sleep 0 U_SLEEP 0 {vdd}
ERET p_ret 0 U_RET 0 {vdd}
ED0 p_d0 0 U_D0 0 {vdd}
ED1 p_d1 0 U_D1 0 {vdd}
ED2 p_d2 0 U_D2 0 {vdd}
ED3 p_d3 0 U_D3 0 {vdd}
ED4 p_d4 0 U_D4 0 {vdd}
ED5 p_d5 0 U_D5 0 {vdd}
ED6 p_d6 0 U_D6 0 {vdd}
ED7 p_d7 0 U_D7 0 {vdd}
ED8 p_d8 0 U_D8 0 {vdd}
ED9 p_d9 0 U_D9 0 {vdd}
ED10 p_d10 0 U_D10 0 {vdd}
ED11 p_d11 0 U_D11 0 {vdd}
ED12 p_d12 0 U_D12 0 {vdd}
ED13 p_d13 0 U_D13 0 {vdd}
ED14 p_d14 0 U_D14 0 {vdd}
ED15 p_d15 0 U_D15 0 {vdd}
XBCLK clk p_clk vbuf 0 sg13g2_buf_2
XBA0 a0 p_a0 vbuf 0 sg13g2_buf_2
XBA1 a1 p_a1 vbuf 0 sg13g2_buf_2
XBA2 a2 p_a2 vbuf 0 sg13g2_buf_2
XBA3 a3 p_a3 vbuf 0 sg13g2_buf_2
XBWE we p_we vbuf 0 sg13g2_buf_2
XBEN en p_en vbuf 0 sg13g2_buf_2
XBSLEEP sleep p_sleep vbuf 0 sg13g2_buf_2
XBRET ret p_ret vbuf 0 sg13g2_buf_2
XBD0 d0 p_d0 vbuf 0 sg13g2_buf_2
XBD1 d1 p_d1 vbuf 0 sg13g2_buf_2
XBD2 d2 p_d2 vbuf 0 sg13g2_buf_2
XBD3 d3 p_d3 vbuf 0 sg13g2_buf_2
XBD4 d4 p_d4 vbuf 0 sg13g2_buf_2
XBD5 d5 p_d5 vbuf 0 sg13g2_buf_2
XBD6 d6 p_d6 vbuf 0 sg13g2_buf_2
XBD7 d7 p_d7 vbuf 0 sg13g2_buf_2
XBD8 d8 p_d8 vbuf 0 sg13g2_buf_2
XBD9 d9 p_d9 vbuf 0 sg13g2_buf_2
XBD10 d10 p_d10 vbuf 0 sg13g2_buf_2
XBD11 d11 p_d11 vbuf 0 sg13g2_buf_2
XBD12 d12 p_d12 vbuf 0 sg13g2_buf_2
XBD13 d13 p_d13 vbuf 0 sg13g2_buf_2
XBD14 d14 p_d14 vbuf 0 sg13g2_buf_2
XBD15 d15 p_d15 vbuf 0 sg13g2_buf_2
CQ0 q0 0 20f
CQ1 q1 0 20f
CQ2 q2 0 20f
CQ3 q3 0 20f
CQ4 q4 0 20f
CQ5 q5 0 20f
CQ6 q6 0 20f
CQ7 q7 0 20f
CQ8 q8 0 20f
CQ9 q9 0 20f
CQ10 q10 0 20f
CQ11 q11 0 20f
CQ12 q12 0 20f
CQ13 q13 0 20f
CQ14 q14 0 20f
CQ15 q15 0 20f
* Worst sleep bound for the wake bench: while U_RAILS is 1, switches hold the decoder's virtual
* rails at VVDDd = VSS and VGNDd = VDD (a sleep long enough for leakage to take them there);
* open (1e12 Ohm) otherwise.
SRAILV xdut.vvddd 0 U_RAILS 0 lw_rail_force
SRAILG xdut.vgndd vdd U_RAILS 0 lw_rail_force
.model lw_rail_force sw(vt=0.5 vh=0.1 ron=100 roff=1e12)
