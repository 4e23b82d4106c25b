* lw_decoder: zigzag super-cut-off 4-to-16 row decoder of lazywake-regfile, with the RWL and WWL
* drivers of the 16 rows and the replica write row REPL (sg13_lv MOS only).
*
* Sleep (SLP = 1; lw_ctrl holds WLEN, RDEN, WREN at 0): the address gates force every true and
* complement address line to 0, so every NAND below has all inputs at 0 and sits off-off stacked
* with its output at 1. Every stage whose sleep output is 0
* (address gates, predecoder inverters, enable inverters, WL drivers) has its PMOS source on the
* virtual rail VVDDd, cut by the header in lw_sleep, and its NMOS source on true VSS: so every WL
* is held at 0 by its driver's NMOS on true VSS. Every NAND (sleep output 1) has its PMOS on true
* VDD and its NMOS stack on the virtual ground VGNDd, cut by the footer in lw_sleep: in sleep the
* stack is off-off with its source floating up, the super cut-off of the zigzag scheme.
*
* Critical path (WLEN rising to WL rising): enable NAND2 -> enable inverter (RWE/WWE, 16 rows)
* -> row NAND3 -> WL driver. The address path (AQ valid 0.8 ns after CKI) settles while the
* precharge pulse runs, before WLEN rises.
*
* Sizes: all L = 0.13 um (minimum, speed; leakage is cut by the rails and the stacks). Junction
* areas: diffusion 0.3 um long, ad = W x 0.3 um, pd = 2 W + 0.6 um; a node shared inside a
* stack takes half of that on each side. Wire loads are left to the extraction of the layout
* (layout/lw_decoder.py); the word lines' and REPL's loads across the array are in lw_array.
*
* Ports: AQ0 AQ1 AQ2 AQ3 WLEN RDEN WREN SLP VVDDd VGNDd RWL0..RWL15 WWL0..WWL15 REPL VDD VSS

* ---------------------------------------------------------------------------------------------
* address gate, output 0 in sleep: Y = NOR(A, SLP); series PMOS on VVDDd, NMOS on VSS.
* Load: two predecoder NAND2 inputs (and for AC the AT gate), about 5 fF, plus 12 to 18 fF of
* extracted line.
.subckt lw_decoder_nor2 A SLP Y VVDDd VDD VSS
* series PMOS pair, 4x the NMOS: the rise through two PMOS sets the address path (AQ valid
* 0.8 ns after CKI, WLEN about 1 ns later; at wake the lines come up from SLP falling)
XP1 n1 SLP VVDDd VDD sg13_lv_pmos w=1.60u l=0.13u as=0.48p ad=0.30p ps=3.8u pd=1.6u
XP2 Y  A   n1    VDD sg13_lv_pmos w=1.60u l=0.13u as=0.30p ad=0.48p ps=1.6u pd=3.8u
* NMOS on true VSS: SLP's device holds Y at 0 in sleep; the fall is single-device, 0.5 um is enough
XN1 Y  A   VSS VSS sg13_lv_nmos w=0.50u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
XN2 Y  SLP VSS VSS sg13_lv_nmos w=0.50u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
.ends lw_decoder_nor2

* ---------------------------------------------------------------------------------------------
* 2-to-4 predecoder line, output 0 in sleep: P = A AND B.
* NAND2 (1 in sleep, inputs 0: off-off stack, PMOS on VDD, NMOS on VGNDd), then an inverter on
* VVDDd that drives 8 row NAND3 inputs (4 rows x RWL and WWL) plus its line up the stack (about
* 90 um, 32 to 41 fF extracted).
.subckt lw_decoder_pre A B P VVDDd VGNDd VDD VSS
* NAND2: series NMOS 1.4 um each (a 0.7 um device) for a fast fall; PMOS to VDD (on in sleep)
XN1 nb A  n1    VSS sg13_lv_nmos w=1.40u l=0.13u as=0.21p ad=0.42p ps=1.7u pd=3.4u
XN2 n1 B  VGNDd VSS sg13_lv_nmos w=1.40u l=0.13u as=0.42p ad=0.21p ps=3.4u pd=1.7u
XP1 nb A  VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XP2 nb B  VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
* line driver: load about 8 x 1.4 um of gate plus the line; rise critical, PMOS on VVDDd in 8
* fingers of 0.5 um, the PMOS height of the drawn foot strip
XP3 P nb VVDDd VDD sg13_lv_pmos w=4.00u l=0.13u ng=8 as=0.75p ad=0.60p ps=4.0u pd=2.4u
* NMOS 0.6 um: the fall is off the WLEN path (settles in the precharge pulse), and in sleep its gate
* is held at VDD, so its gate leakage counts in standby
XN3 P nb VSS   VSS sg13_lv_nmos w=0.60u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
.ends lw_decoder_pre

* ---------------------------------------------------------------------------------------------
* word-line enable, output 0 in sleep: E = WLEN AND EN (EN = RDEN or WREN, registered, early).
* NAND2 (1 in sleep, off-off, NMOS on VGNDd) then an inverter on VVDDd that drives 16 row NAND3
* top inputs (about 16 x 1.4 um of gate) plus its line (20 to 27 fF extracted). It is on the
* critical path: sized up.
.subckt lw_decoder_en WLEN EN E VVDDd VGNDd VDD VSS
* NAND2: WLEN (late) on the device next to the output; series NMOS 1.5 um each for a fast fall
XN1 nb WLEN n1    VSS sg13_lv_nmos w=1.50u l=0.13u as=0.23p ad=0.45p ps=1.8u pd=3.6u
XN2 n1 EN   VGNDd VSS sg13_lv_nmos w=1.50u l=0.13u as=0.45p ad=0.23p ps=3.6u pd=1.8u
XP1 nb WLEN VDD VDD sg13_lv_pmos w=0.80u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
XP2 nb EN   VDD VDD sg13_lv_pmos w=0.80u l=0.13u as=0.24p ad=0.24p ps=2.2u pd=2.2u
* line driver: about 25 um of gate plus the line; rising edge is critical. PMOS in 8 fingers of
* 0.75 um and NMOS in 2 of 1 um, the heights of the drawn foot strip
XP3 E nb VVDDd VDD sg13_lv_pmos w=6.00u l=0.13u ng=8 as=1.13p ad=0.90p ps=4.5u pd=2.4u
XN3 E nb VSS   VSS sg13_lv_nmos w=2.00u l=0.13u ng=2 as=0.60p ad=0.30p ps=3.2u pd=0.6u
.ends lw_decoder_en

* ---------------------------------------------------------------------------------------------
* one row: RWL = PL AND PH AND RWE, WWL = PL AND PH AND WWE.
* NAND3 (1 in sleep, all inputs 0: triple off stack, PMOS on VDD, NMOS on VGNDd) then the WL
* driver on VVDDd (PMOS) and true VSS (NMOS: holds the WL at 0 in sleep). The replica write row is
* this cell too, so that it matches a row in the layout and in delay.
.subckt lw_decoder_row PL PH RWE WWE RWL WWL VVDDd VGNDd VDD VSS
* read NAND3: series NMOS 1.0 um (3-stack, about one 0.35 um device); enable (latest) at the top
XNR1 rb  RWE nr1   VSS sg13_lv_nmos w=1.00u l=0.13u as=0.15p ad=0.30p ps=1.3u pd=2.6u
XNR2 nr1 PH  nr2   VSS sg13_lv_nmos w=1.00u l=0.13u as=0.15p ad=0.15p ps=1.3u pd=1.3u
XNR3 nr2 PL  VGNDd VSS sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.15p ps=2.6u pd=1.3u
* PMOS pull-ups: only the WL fall needs them (driver input cap about 4 fF); 0.3 um, because
* their gates sit at 0 under VDD through sleep and leak
XPR1 rb RWE VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XPR2 rb PH  VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XPR3 rb PL  VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
* RWL driver: 16 read-access gates (W 0.20) plus 8 fF, about 16 fF; 10-90 < 0.5 ns at ss_cold.
* NMOS 0.4 um: the fall has 7 ns before the next edge, and in sleep its gate sits at VDD: at
* 0.8 um the drivers' gate leakage was a third of the decoder's sleep current at tt. PMOS in 6
* fingers of 0.4 um, the PMOS height of the drawn row
XPRD RWL rb VVDDd VDD sg13_lv_pmos w=2.40u l=0.13u ng=6 as=0.48p ad=0.36p ps=3.2u pd=1.8u
XNRD RWL rb VSS   VSS sg13_lv_nmos w=0.40u l=0.13u as=0.12p ad=0.12p ps=1.4u pd=1.4u
* write NAND3: as the read one
XNW1 wb  WWE nw1   VSS sg13_lv_nmos w=1.00u l=0.13u as=0.15p ad=0.30p ps=1.3u pd=2.6u
XNW2 nw1 PH  nw2   VSS sg13_lv_nmos w=1.00u l=0.13u as=0.15p ad=0.15p ps=1.3u pd=1.3u
XNW3 nw2 PL  VGNDd VSS sg13_lv_nmos w=1.00u l=0.13u as=0.30p ad=0.15p ps=2.6u pd=1.3u
XPW1 wb WWE VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XPW2 wb PH  VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XPW3 wb PL  VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
* WWL driver: 32 write-access gates (W 0.30) plus 8 fF, about 2x the RWL load: 1.5x the RWL driver;
* NMOS halved as in the RWL driver; PMOS in 9 fingers of 0.4 um to fit the row
XPWD WWL wb VVDDd VDD sg13_lv_pmos w=3.60u l=0.13u ng=9 as=0.60p ad=0.60p ps=3.4u pd=3.4u
XNWD WWL wb VSS   VSS sg13_lv_nmos w=0.60u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
.ends lw_decoder_row

* ---------------------------------------------------------------------------------------------
.subckt lw_decoder AQ0 AQ1 AQ2 AQ3 WLEN RDEN WREN SLP VVDDd VGNDd
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ REPL VDD VSS
* address gates: complement AC = NOR(AQ, SLP), true AT = NOR(AC, SLP); both 0 in sleep
XGC0 AQ0 SLP AC0 VVDDd VDD VSS lw_decoder_nor2
XGT0 AC0 SLP AT0 VVDDd VDD VSS lw_decoder_nor2
XGC1 AQ1 SLP AC1 VVDDd VDD VSS lw_decoder_nor2
XGT1 AC1 SLP AT1 VVDDd VDD VSS lw_decoder_nor2
XGC2 AQ2 SLP AC2 VVDDd VDD VSS lw_decoder_nor2
XGT2 AC2 SLP AT2 VVDDd VDD VSS lw_decoder_nor2
XGC3 AQ3 SLP AC3 VVDDd VDD VSS lw_decoder_nor2
XGT3 AC3 SLP AT3 VVDDd VDD VSS lw_decoder_nor2
* predecoders: PL[j] for A[1:0] = j, PH[k] for A[3:2] = k
XPL0 AC1 AC0 PL0 VVDDd VGNDd VDD VSS lw_decoder_pre
XPL1 AC1 AT0 PL1 VVDDd VGNDd VDD VSS lw_decoder_pre
XPL2 AT1 AC0 PL2 VVDDd VGNDd VDD VSS lw_decoder_pre
XPL3 AT1 AT0 PL3 VVDDd VGNDd VDD VSS lw_decoder_pre
XPH0 AC3 AC2 PH0 VVDDd VGNDd VDD VSS lw_decoder_pre
XPH1 AC3 AT2 PH1 VVDDd VGNDd VDD VSS lw_decoder_pre
XPH2 AT3 AC2 PH2 VVDDd VGNDd VDD VSS lw_decoder_pre
XPH3 AT3 AT2 PH3 VVDDd VGNDd VDD VSS lw_decoder_pre
* word-line enables
XER WLEN RDEN RWE VVDDd VGNDd VDD VSS lw_decoder_en
XEW WLEN WREN WWE VVDDd VGNDd VDD VSS lw_decoder_en
* rows: row i takes PL[i mod 4] and PH[i div 4]
XR0  PL0 PH0 RWE WWE RWL0  WWL0  VVDDd VGNDd VDD VSS lw_decoder_row
XR1  PL1 PH0 RWE WWE RWL1  WWL1  VVDDd VGNDd VDD VSS lw_decoder_row
XR2  PL2 PH0 RWE WWE RWL2  WWL2  VVDDd VGNDd VDD VSS lw_decoder_row
XR3  PL3 PH0 RWE WWE RWL3  WWL3  VVDDd VGNDd VDD VSS lw_decoder_row
XR4  PL0 PH1 RWE WWE RWL4  WWL4  VVDDd VGNDd VDD VSS lw_decoder_row
XR5  PL1 PH1 RWE WWE RWL5  WWL5  VVDDd VGNDd VDD VSS lw_decoder_row
XR6  PL2 PH1 RWE WWE RWL6  WWL6  VVDDd VGNDd VDD VSS lw_decoder_row
XR7  PL3 PH1 RWE WWE RWL7  WWL7  VVDDd VGNDd VDD VSS lw_decoder_row
XR8  PL0 PH2 RWE WWE RWL8  WWL8  VVDDd VGNDd VDD VSS lw_decoder_row
XR9  PL1 PH2 RWE WWE RWL9  WWL9  VVDDd VGNDd VDD VSS lw_decoder_row
XR10 PL2 PH2 RWE WWE RWL10 WWL10 VVDDd VGNDd VDD VSS lw_decoder_row
XR11 PL3 PH2 RWE WWE RWL11 WWL11 VVDDd VGNDd VDD VSS lw_decoder_row
XR12 PL0 PH3 RWE WWE RWL12 WWL12 VVDDd VGNDd VDD VSS lw_decoder_row
XR13 PL1 PH3 RWE WWE RWL13 WWL13 VVDDd VGNDd VDD VSS lw_decoder_row
XR14 PL2 PH3 RWE WWE RWL14 WWL14 VVDDd VGNDd VDD VSS lw_decoder_row
XR15 PL3 PH3 RWE WWE RWL15 WWL15 VVDDd VGNDd VDD VSS lw_decoder_row
* replica write row: a 17th row cell fired on every write (WLEN and WREN). PL = PH = WWE, so its
* write NAND3 sees WWE on all three inputs, and its RWL output (REPR) is left unloaded. Its far-end
* load equals a WWL's and lives in lw_array, so REPL rises like the far WWL.
XRP WWE WWE RWE WWE REPR REPL VVDDd VGNDd VDD VSS lw_decoder_row
.ends lw_decoder
