* lw_rf16x16: the lazywake-regfile macro, 16 words x 16 bits (instantiation only).
* Blocks: lw_ctrl (clock gate, input registers, precharge pulse, WLEN, float window, Q latch
* enable, sleep and retention buffers), lw_decoder (zigzag super-cut-off 4-to-16 with RWL/WWL drivers and the
* replica write row), lw_sleep (decoder header and footer), lw_array (16 x 16 lw_cell9t),
* 16 x lw_colread (precharge, keeper, skewed-inverter sense, Q latch), 16 x lw_colwrite
* (D register, WBL/WBLB driver, VVDD header for the floating-VDD write, retention switch).
* The retention switches draw from VRET, which lw_ctrl's retention head feeds from VDDR.
.subckt lw_rf16x16 CLK A0 A1 A2 A3 WE EN
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 SLEEP RET
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDDR VDD VSS
XCTRL CLK A0 A1 A2 A3 WE EN SLEEP RET REPL AQ0 AQ1 AQ2 AQ3 CKW PCHB WLEN RDEN WREN FLT QLE SLP SLPB
+ RETI RETN VRET VDDR VDD VSS lw_ctrl
XSLP SLPB VVDDD VGNDD VDD VSS lw_sleep
XDEC AQ0 AQ1 AQ2 AQ3 WLEN RDEN WREN SLP VVDDD VGNDD
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 REPL VDD VSS lw_decoder
XARR RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 WBLB8 WBLB9 WBLB10 WBLB11 WBLB12 WBLB13 WBLB14 WBLB15
+ VVDD0 VVDD1 VVDD2 VVDD3 VVDD4 VVDD5 VVDD6 VVDD7 VVDD8 VVDD9 VVDD10 VVDD11 VVDD12 VVDD13 VVDD14 VVDD15
+ REPL VDD VSS lw_array
XCR0 RBL0 PCHB QLE Q0 VDD VSS lw_colread
XCR1 RBL1 PCHB QLE Q1 VDD VSS lw_colread
XCR2 RBL2 PCHB QLE Q2 VDD VSS lw_colread
XCR3 RBL3 PCHB QLE Q3 VDD VSS lw_colread
XCR4 RBL4 PCHB QLE Q4 VDD VSS lw_colread
XCR5 RBL5 PCHB QLE Q5 VDD VSS lw_colread
XCR6 RBL6 PCHB QLE Q6 VDD VSS lw_colread
XCR7 RBL7 PCHB QLE Q7 VDD VSS lw_colread
XCR8 RBL8 PCHB QLE Q8 VDD VSS lw_colread
XCR9 RBL9 PCHB QLE Q9 VDD VSS lw_colread
XCR10 RBL10 PCHB QLE Q10 VDD VSS lw_colread
XCR11 RBL11 PCHB QLE Q11 VDD VSS lw_colread
XCR12 RBL12 PCHB QLE Q12 VDD VSS lw_colread
XCR13 RBL13 PCHB QLE Q13 VDD VSS lw_colread
XCR14 RBL14 PCHB QLE Q14 VDD VSS lw_colread
XCR15 RBL15 PCHB QLE Q15 VDD VSS lw_colread
XCW0 D0 CKW WREN FLT RETI RETN WBL0 WBLB0 VVDD0 VRET VDD VSS lw_colwrite
XCW1 D1 CKW WREN FLT RETI RETN WBL1 WBLB1 VVDD1 VRET VDD VSS lw_colwrite
XCW2 D2 CKW WREN FLT RETI RETN WBL2 WBLB2 VVDD2 VRET VDD VSS lw_colwrite
XCW3 D3 CKW WREN FLT RETI RETN WBL3 WBLB3 VVDD3 VRET VDD VSS lw_colwrite
XCW4 D4 CKW WREN FLT RETI RETN WBL4 WBLB4 VVDD4 VRET VDD VSS lw_colwrite
XCW5 D5 CKW WREN FLT RETI RETN WBL5 WBLB5 VVDD5 VRET VDD VSS lw_colwrite
XCW6 D6 CKW WREN FLT RETI RETN WBL6 WBLB6 VVDD6 VRET VDD VSS lw_colwrite
XCW7 D7 CKW WREN FLT RETI RETN WBL7 WBLB7 VVDD7 VRET VDD VSS lw_colwrite
XCW8 D8 CKW WREN FLT RETI RETN WBL8 WBLB8 VVDD8 VRET VDD VSS lw_colwrite
XCW9 D9 CKW WREN FLT RETI RETN WBL9 WBLB9 VVDD9 VRET VDD VSS lw_colwrite
XCW10 D10 CKW WREN FLT RETI RETN WBL10 WBLB10 VVDD10 VRET VDD VSS lw_colwrite
XCW11 D11 CKW WREN FLT RETI RETN WBL11 WBLB11 VVDD11 VRET VDD VSS lw_colwrite
XCW12 D12 CKW WREN FLT RETI RETN WBL12 WBLB12 VVDD12 VRET VDD VSS lw_colwrite
XCW13 D13 CKW WREN FLT RETI RETN WBL13 WBLB13 VVDD13 VRET VDD VSS lw_colwrite
XCW14 D14 CKW WREN FLT RETI RETN WBL14 WBLB14 VVDD14 VRET VDD VSS lw_colwrite
XCW15 D15 CKW WREN FLT RETI RETN WBL15 WBLB15 VVDD15 VRET VDD VSS lw_colwrite
.ends lw_rf16x16
