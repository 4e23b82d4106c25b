# lazywake-regfile: block interfaces

The ports, polarities and timing that the blocks under `netlist/` agree on. The plan is the
architecture document (shared `architecture.md`); this page fixes what it leaves open. All
signals are full-swing CMOS on VDD unless named a rail; a name ending in B is active low.

## Conventions

- Supply VDD 0.9 to 1.32 V, -40 to 125 C; only `sg13_lv_nmos` and `sg13_lv_pmos`
  (4 terminals: d g s b; `w l ng as ad ps pd`), L >= 0.13 um, W >= 0.15 um.
- Every subcircuit ends its port list with `VDD VSS`. Bulk of every NMOS on VSS, of every PMOS
  on VDD (also where the source sits on a virtual rail).
- Each device size carries its reason in a short comment beside it; wire loads are lumped
  capacitors marked `* wire load`.
- Clock CLK 50 MHz, 50 % duty: high phase 10 ns. The benches change inputs at CLK falling.

## Data polarity

- Bit cell nodes S (written from WBL) and SB (from WBLB). D = 1 drives WBL high and WBLB low and
  stores S = 1.
- The read stack is gated by S: a stored 1 discharges RBL; a stored 0 leaves RBL high.
- The skewed sense inverter gives SO = not RBL; the Q latch passes SO, so Q equals the stored
  bit.

## Signals

| signal | from | to | meaning |
|---|---|---|---|
| CKI | lw_ctrl | lw_colwrite, inside lw_ctrl | gated clock: CLK and not SLEEP. Registers take data at its rising edge |
| AQ[3:0] | lw_ctrl | lw_decoder | registered address, held through sleep; the decoder forces its own lines to 0 while SLP = 1 |
| WLEN | lw_ctrl | lw_decoder | word-line window: rises at the end of the precharge pulse (from the pulse's own trailing edge), falls at CLK falling; 0 in sleep |
| RDEN, WREN | lw_ctrl | lw_decoder; WREN also to each lw_colwrite WRW | registered EN and not WE, EN and WE; held for the whole cycle; 0 in sleep |
| PCHB | lw_ctrl | lw_colread | precharge, active low: a self-timed pulse after CKI rising (about 1 ns at ss_cold), and held low for the whole of sleep (from a delayed SLP, so QLE has closed first) |
| QLE | lw_ctrl | lw_colread | Q latch transparent when 1: in read cycles only, from WLEN rising to the next CKI rising (it must close before a new precharge can move SO); 0 in sleep |
| FLT | lw_ctrl | lw_colwrite | float window, 1 = VVDD headers off: starts when REPL crosses VDD/2 on a write, lasts a self-timed float time, ends while WWL is still high; held at 1 in retention |
| RETI, RETN | lw_ctrl | lw_colwrite | RET buffered on VDD and its complement: RETI = 1 turns on each column's retention switch from VRET to VVDDc, RETN = 0 cuts the clamp from VDD to VVDDc. Both follow VDD, so with VDD off RETI is 0 and the switches are off |
| VRET | lw_ctrl | lw_colwrite | retention rail: VDDR through two NMOS in series (gate RETI) shared by the 16 columns |
| SLP, SLPB | lw_ctrl | lw_decoder (SLP), lw_sleep (SLPB) | buffered SLEEP and its complement; lw_sleep drives its header gate (HG = not SLPB) and its footer gate (SLPB through two inverters) itself, so SLPB sees only those drivers' inputs and SLP only the decoder's address gates |
| REPL | lw_decoder | lw_ctrl, lw_array (its far-end load) | replica write row, a 17th row cell with PL = PH = WWE: rises like a WWL on every write (WLEN and WREN), falls with WLEN |
| VVDDd, VGNDd | lw_sleep | lw_decoder | decoder virtual rails, both cut while SLPB = 0: header VDD to VVDDd for the stages whose sleep output is 0, footer VGNDd to VSS for the NAND stacks (sleep output 1) |
| RWL[i], WWL[i] | lw_decoder | lw_array | RWL[i] = WLEN and RDEN and (AQ = i); WWL[i] = WLEN and WREN and (AQ = i); every one held at 0 by a device on true VSS in sleep |
| WBL, WBLB | lw_colwrite | lw_array | WBL = Dq and WRW, WBLB = (not Dq) and WRW: both parked low outside writes and in sleep |
| VVDDc | lw_colwrite | lw_array | column virtual supply of the 16 cells of a column: at VDD except in a write's float window, where a clamp holds it above the half-selected cells' retention voltage, and in retention, where it sits near VDDR, or near VDD - Vtn of the retention switch where that is lower (VDD = 0.9 V), since RETI at VDD gates the switch and the head |
| RBL | lw_array | lw_colread | read bitline: precharged high, discharged by a selected cell that stores 1 |

## Port orders

```
lw_cell9t   WWL WBL WBLB RWL RBL VVDD VDD VSS
lw_colread  RBL PCHB QLE Q VDD VSS
lw_colwrite D CKI WRW FLT RETI RETN WBL WBLB VVDDc VRET VDD VSS
lw_sleep    SLPB VVDDd VGNDd VDD VSS
lw_decoder  AQ0 AQ1 AQ2 AQ3 WLEN RDEN WREN SLP VVDDd VGNDd
            RWL0 .. RWL15 WWL0 .. WWL15 REPL VDD VSS
lw_ctrl     CLK A0 A1 A2 A3 WE EN SLEEP RET REPL
            AQ0 AQ1 AQ2 AQ3 CKI PCHB WLEN RDEN WREN FLT QLE SLP SLPB RETI RETN VRET VDDR VDD VSS
lw_array    RWL0 .. RWL15 WWL0 .. WWL15 RBL0 .. RBL15 WBL0 .. WBL15 WBLB0 .. WBLB15
            VVDD0 .. VVDD15 REPL VDD VSS
lw_rf16x16  CLK A0 A1 A2 A3 WE EN D0 .. D15 SLEEP RET Q0 .. Q15 VDDR VDD VSS
```

## Loads one block sees from another (first cut)

| net | load |
|---|---|
| RWL | 16 read-access gates (W 0.20 um, L 0.13 um) plus about 8 fF of wire (in lw_array) |
| WWL, REPL | 32 write-access gates (W 0.30 um, L 0.13 um) plus about 8 fF of wire (in lw_array) |
| RBL | 16 read-access drains plus about 6 fF to ground and 2 fF to each neighbour track (in lw_array) |
| WBL, WBLB | 16 write-access drains plus about 8 fF of wire (in lw_array) |
| VVDDc | 32 pull-up sources and the cells' storage nodes, plus about 6 fF of wire (in lw_array) |
| WREN (as WRW) | 16 lw_colwrite inputs plus about 20 fF of wire across the columns (in lw_rf16x16's owner, lw_ctrl's output must drive it) |
| PCHB, QLE, CKI, FLT | 16 column inputs each plus about 20 fF of wire across the columns |
