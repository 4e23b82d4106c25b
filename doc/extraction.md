# lazywake-regfile: the drawn blocks and their extraction

The decoder, the sleep switches and the array are drawn. This page gives the decoder first and
the array after it.

![Layout of lw_decoder](img/lw_decoder.png)

*lw_decoder as `make layout` draws it, `make layout-img` renders it (25.5 um wide, 128 um tall).
From the bottom: the eight address gates and the eight predecoders in two groups, the two
enables, the 16 word-line rows and the replica row.*

## Floorplan

`layout/lw_decoder.py` places the kit's `nmos` and `pmos` PCells and wires them on Metal1 to
Metal3. Every gate of the decoder is a horizontal strip between two rails, with its NMOS at the
bottom, its PMOS at the top and the gate contacts in a channel between them. Strips are mirrored
in pairs, so every even edge carries VSS on Metal1 and VGNDd on Metal2, and every odd edge VDD on
Metal1 and VVDDd on Metal2. Four Metal3 straps on the left join the rails of all the strips;
substrate and well taps sit under the rails at both ends of every edge.

The nets between strips (AC, AT, the predecoded lines PL and PH, the enables) run up the stack
on Metal3. A strip takes its inputs on two Metal2 tracks over its NMOS and a third over its
PMOS, and joins a line with a via2 where the track crosses it. The 16 word-line rows are one
cell placed 17 times, so rows differ only in these vias: row r taps PL[r mod 4] on its first
track and PH[r div 4] on its second. The replica row (the 17th, at the far end) taps WWEc on both,
a copy of WWE that meets WWE above the stack, so it sees PL = PH = WWE as in the schematic. RWE
and WWE run straight over the enable input of every row's read and write NAND3.

A row holds the read NAND3 and its RWL driver, then the write NAND3 and its WWL driver. RWL
crosses the write half on Metal2, and both word lines leave on the array side at the row pitch.
The NAND3's NMOS is one three-finger PCell (its fingers in series), and its three PMOS share a
second one; the driver's gates are joined by a poly bar in the channel.

The row pitch is 3.15 um, not the 2.4 um that the first cut of `lw_array` assumed. The NAND3's
1 um series NMOS cannot be folded without strapping its inner nodes, and the channel must hold
the gate contacts, the strap that joins the NAND's PMOS outputs, and room for two Metal2 tracks
over the NMOS. `netlist/lw_array.py` now takes its column wire loads at this pitch. Some PMOS were
split into more fingers to fit the strip heights (the word-line drivers into 0.4 um fingers, the
predecoder and enable drivers into 0.5 and 0.75 um), in the schematic as in the layout.

## Checks

`signoff run signoff/decoder.toml` judges the drawn block: zero DRC errors in the kit's deck, an
LVS match against `netlist/lw_decoder.sp`, and its one row on the extraction. The planted fault
`decoder_driver_on_vdd` (the drivers' PMOS sources strapped to VDD in place of VVDDd) fails LVS.

| row | figure | limit | extraction | schematic |
|---|---|---|---|---|
| decoder_delay: WLEN to the later of RWL15 and WWL15, ss_cold | `decoder.t_dec_ns` | 2.0 ns | 0.68 ns | 0.57 ns |

Figures of `signoff sim signoff/decoder.toml decoder --corner ss_cold` (with `--schematic` for
the last column). The same bench prints the address path, AQ rising to the later of PL3 and PH3
(`t_addr_ns`): 1.29 ns on the extraction against 0.70 ns on the schematic. In the macro at
ss_cold, WLEN rises 2.27 ns after CLK (waves of the schematic read_access run below); with the
registered address about 0.8 ns after CLK, the predecoded lines now settle about 0.2 ns before
WLEN rather than 0.8 ns before it. That margin is thin and is not yet checked in the macro on
the extraction.

## Wire loads against the extraction (design review DR-9)

The first cut put 8 fF of wire on each predecoded line, on each enable line and on REPL, and no
wire load on the other nets. The extraction holds wire capacitance only (to every other net,
summed; gates and junctions are in the device models). REPL's 8 fF across the array and the word
lines' 8 fF stay in `lw_array`; the extraction adds the decoder's own part of those nets.

| net | first cut | extracted |
|---|---|---|
| PL0, PL1, PL2, PL3 | 8 fF each | 38.3, 40.8, 40.3, 39.4 fF |
| PH0, PH1, PH2, PH3 | 8 fF each | 32.1, 32.0, 33.0, 31.8 fF |
| RWE | 8 fF | 19.6 fF |
| WWE (with WWEc) | 8 fF | 26.8 fF |
| REPL | 8 fF (now in lw_array) | 1.7 fF in the decoder, beside lw_array's 8 fF |
| RWL (each), WWL (each) | none (lw_array's 8 fF) | 3.0 fF, 1.7 fF in the decoder |
| AC0 to AC3 | none | 13.7, 13.9, 18.0, 16.2 fF |
| AT0 to AT3 | none | 13.3, 11.6, 14.6, 12.9 fF |
| SLP, WLEN, RDEN, WREN | none | 17.1, 8.7, 2.6, 4.6 fF |
| VVDDd, VGNDd | none | 130.6, 115.6 fF |

Figures from `make layout`, `signoff extract signoff/decoder.toml lw_decoder` and
`python3 doc/netcap.py build/extracted/lw_decoder.spice PL0 ...`. The extraction gives less than
the first cut nowhere: the decoder's part of REPL (1.7 fF) is below the former 8 fF only because
those 8 fF moved to `lw_array`, where they remain. The predecoded lines carry four to five times
the estimate, because they run the height of the stack (about 90 um, not 40 um) and cross every
row's input tracks. At minimum spacing, coupling between neighbouring lines was two thirds of
their load (44 to 57 fF); the lines now alternate with the address lines, which end in the foot.
The wire capacitance is extracted at typical only; the corners' `cap` setting does not move it.

## Read access on the extraction

| decoder | read_access.t_access_ns, ss_cold | run |
|---|---|---|
| schematic | 5.27 ns | `signoff sim signoff/lazywake.toml read_access --corner ss_cold --schematic` |
| schematic, time step at most 0.1 ns | 5.28 ns | the same deck with `tmax=0.1n`, post script `benches/post.py read_access` |
| extracted, time step at most 0.1 ns | 5.45 ns | the deck of `signoff sim` with only lw_decoder extracted, `tmax=0.1n` |

Both read the word right (`read_ok` 1). The extracted decoder adds 0.17 ns at ss_cold.

The macro bench as it stands (`signoff sim signoff/lazywake.toml read_access --corner ss_cold`,
time step up to 1 ns) stops with 'timestep too small' at 6.5 to 6.9 ns, in the idle start-up
cycle, at a node of the CLK input buffer, whenever the decoder is extracted (with lw_sleep
extracted too, or alone); with lw_sleep alone extracted it runs (5.28 ns). Dropping the
extraction's 258 capacitors under 0.01 fF did not change it. The same deck with the time step
capped at 0.1 ns runs through.

## The drawn array

![Layout of the bit cell](img/lw_cell9t.png)

*One bit cell of lw_array (3.12 um wide, 3.15 um tall), as `make layout` draws it and `make
layout-img` renders it. The read stack runs along the bottom edge (VSS contact, M7, M9, M8, the
RBL contact), the pull-downs and write access devices across the middle, the pull-ups on VVDD at
the top under the NWell.*

![Layout of lw_array](img/lw_array.png)

*The 16 x 16 array with its replica row on top and the VSS and VDD straps on the right,
51.3 um by 53.6 um.*

`layout/lw_array.py` draws the cell once from the kit's layers (Activ, GatPoly, Cont, nSD and
pSD, NWell, Metal1 to Metal4), with no PCell, so that neighbouring devices share diffusion. The
cell is the decoder's row pitch tall, and its word lines leave the decoder's rows straight
across: WWL on Metal1, RWL on Metal2. Rows are mirrored in y, so that two rows share a VSS rail
on Metal1 or a VDD rail on Metal2; columns are mirrored in x, so that two columns share their
well and substrate taps. The column tracks keep the order WBL, VVDDc, RBL, WBLB (DR-7): WBL,
VVDDc and WBLB on Metal3, RBL on Metal4 over the gap between VVDDc and WBLB. The cross-coupled
pair is drawn as two mirror images, with the same gate direction and contact distances. The
17th row is the replica load of REPL: the same cell, its WWL on REPL and its bit lines tied to
VSS at the cut between row 15 and itself.

`signoff run signoff/array.toml` judges the block: no DRC error, an LVS match against
`netlist/lw_array.sp` (272 cells), and one row, the far cell's read on the array alone. The
planted fault `array_stack_source_on_vvdd` (one cell's read-stack source strapped to VVDDc)
fails LVS. The tool gives the area as 2,781.5 um2 with the replica row and the straps, 10.9 um2
a bit; the cell alone is 9.83 um2.

| row | figure | limit | corner | result |
|---|---|---|---|---|
| far_read: RWL15 rising to RBL0 at VDD/2, 15 cells leaking | `array_read.t_rbl_ns` | 2.0 ns | ss_cold | 0.883 ns |

From `signoff sim signoff/array.toml array_read --corner ss_cold`.

### Wire loads against the extraction (DR-9, DR-15)

The schematic array carried lumped wire loads until it was drawn. The extraction holds wire
capacitance only, to every other net, summed; gates and junctions are in the device models, and
the cell's diffusion areas are now the drawn ones in `netlist/lw_cell9t.sp`.

| net | lumped load | extracted |
|---|---|---|
| RBL | 13.1 fF (7.9 to ground, 2.6 to VVDDc, 2.6 to WBLB) | 14.4 fF (1.4 to its VVDDc, 5.0 to the 16 RWLs) |
| WBL | 10.5 fF | 13.6 fF |
| WBLB | 10.5 fF | 11.5 fF |
| VVDDc | 7.9 fF | 13.2 fF |
| RWL | 8 fF | 13.5 fF |
| WWL | 8 fF | 25.1 fF (11.7 to the WWL of the row mirrored across its VDD rail) |
| REPL | 8 fF and 32 write-access gates | 24.5 fF and the replica row's 32 write-access gates |

Heaviest net of each kind, from `make array-loads` (`benches/array_loads.py` on `signoff extract
signoff/array.toml lw_array`). With RBL on Metal3 between VVDDc and WBLB, as first drawn, the
RBL carried 18.9 fF and `read_sense` missed (doc/failures.md). The cell and decoder benches take
these loads from `benches/array_loads.sp`, which `tests/test_array_loads.py` holds to the
extraction.

### The netlist the macro benches simulate

Magic's extraction holds 10,190 capacitors, 6,566 of them between a cell's inner node (S, SB,
RX, RY, or a node of the replica row) and another net. Those couplings tie the inner nodes of
neighbouring cells together in the simulator's matrix, and each Newton iteration of a macro
bench cost about 1.5 times as much. `netlist/ground_couplings.py` therefore splits each of them
into the same capacitance from both its nets to VSS, so every net keeps its extracted total,
while the couplings between the array's own nets (word lines, bit lines, VVDDc, REPL, such as
RWL into RBL) stay. `make layout` writes it, and `signoff/lazywake.toml` names it as the array's
extracted netlist.

| array netlist | read_access at ss_cold | iterations | CPU |
|---|---|---|---|
| lumped schematic (`netlist/lw_array.sp` of commit 5b327b6) | 5.304 ns | 9,134 | 236.0 s |
| Magic's extraction | 5.374 ns | 9,149 | 452.9 s |
| extraction, inner couplings split to VSS | 5.373 ns | 9,179 | 258.4 s |

| array netlist | wake at ss_cold | iterations | CPU |
|---|---|---|---|
| lumped schematic | 5.705 ns | 7,140 | 181.5 s |
| extraction, inner couplings split to VSS | 5.767 ns | 7,216 | 203.9 s |

Runs of `signoff sim signoff/lazywake.toml read_access wake --corner ss_cold`, every other block
as now (the decoder and switches extracted). The lumped rows come from a copy whose lw_array is
the schematic of commit 5b327b6, the Magic row from the same deck with Magic's netlist in place
of the split one. The runs shared the machine with two to five others, and CPU seconds move by
10 to 25 % with the load; the iterations do not. In four 50 ns cuts of the read_access deck run
side by side, one Newton iteration took 30.4 ms with no array wire at all, 31.9 ms with the split
couplings and 47.3 ms with Magic's. The drawn array adds 0.07 ns to the read and 0.06 ns to the
wake at ss_cold.
