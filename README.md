# lazywake-regfile

A 256-bit register-file macro (16 words x 16 bits) on IHP SG13G2, sg13_lv MOS only, for a
power-management chip that sleeps most of its life. Its main figure is the time from sleep
release to the first correct read. It keeps its data through sleep at full VDD while its decoder
and word-line chain are cut off by a zigzag super-cut-off scheme, and it reads a word in the same
cycle that releases sleep.

Everything here is hand-written SPICE on `sg13_lv_nmos` and `sg13_lv_pmos`, simulated with
ngspice 45 on the kit under `$PDK_ROOT`: 9T bit cells, a zigzag super-cut-off 4-to-16 decoder,
skewed-inverter sense, floating-VDD write assist and sleep switches, with the control logic the
macro needs to run. The decoder and the sleep switches are drawn with the kit's KLayout PCells,
the bit cell from the kit's layers and tiled into the 16 x 16 array with its replica row
(`layout/`); each passes DRC and LVS in its own configuration, and every macro bench simulates
their extraction. The column circuits and the control stay schematic with their wire loads.
The corners, the cell under mismatch and the crossings of the ranges are run. For the SoC that
integrates it, the macro has a real-number SystemVerilog model whose terms come from block
simulations at each corner (`rtl/lw_rf16x16_model.sv`), a sleep-and-wake sequencer taken through
the kit's OpenROAD flow (`rtl/lw_seq.sv`), and a datasheet (`doc/datasheet.md`).

The macro has no feedback amplifier and no self-biased block, so no stability or start-up run
applies to it.

## Block diagram

```
            A[3:0] WE EN CLK SLEEP                     D[15:0]
                 |   |  |  |   |                          |
            +----v---v--v--v---v----+        +------------v-------------+
            | lw_ctrl               |        | lw_colwrite x16          |
            | input regs, clock     |--WREN->| D reg, WBL/WBLB driver,  |
            | gate, PCH pulse, WLEN,|--FLT-->| VVDD header (float VDD)  |
            | QLE, RDEN/WREN, SLP   |        +----+--------+--------+---+
            +--+------+------+------+             |WBL/WBLB|VVDDc   |
               |AQ    |WLEN  |PCHB, QLE           |        |        |
     SLP/SLPB  |      |      |        +-----------v--------v--+     |
   +--------+  |  +---v------v--+ RWL |                        |     |
   |lw_sleep|--+->| lw_decoder   |----> lw_array 16 x 16      |     |
   |hdr,ftr |VVDDd| zigzag SCCMOS| WWL |  (lw_cell9t)           |     |
   +--------+VGNDd| 4-16 + WL drv|---->|                        |     |
                  +------+-------+     +-----------+------------+     |
                         | REPL (replica write row, to lw_ctrl)       |
                                                   | RBL x16          |
                                        +----------v-------------+    |
                                        | lw_colread x16         |<---+ PCHB, QLE
                                        | precharge, keeper,     |
                                        | skewed-inverter sense, |
                                        | Q latch                |
                                        +----------+-------------+
                                                   v Q[15:0]
```

Ports of `lw_rf16x16`: `CLK A[3:0] WE EN D[15:0] SLEEP RET Q[15:0] VDDR VDD VSS`. Polarities and the
timing contract between the blocks are in `doc/interfaces.md`.

## Results

Figures of the sign-off run `make test` through `bash .ci/run` on a clean clone with an empty
HOME, 2026-12-24, commit 7c09a8e (`signoff run` on `signoff/decoder.toml`, `signoff/sleep.toml`,
`signoff/array.toml` and `signoff/lazywake.toml`, 8 jobs). Every macro bench simulates the
extraction of the decoder, the sleep switches and the array; the column circuits and the control
are schematic with wire loads, which is why the tool labels each macro row 'met on the
schematic'. Mismatch: 100 fixed-seed samples a corner. The standby and retention figures are
taken with the standby bench's data, 48 of the 256 cells storing 1: every stored 1 adds leakage
from its precharged RBL, so an array of ones draws more. The verdicts are in the paragraph below
the tables.

| row | requirement | figure | limit | corner | result |
|---|---|---|---|---|---|
| checkerboard | checkerboard and inverse, march order, 50 MHz | `checkerboard.bits_ok` | >= 512 bits | tt, ss_cold, ff_hot, sf_cold, fs_hot | 512 at each: met |
| checkerboard_tt | the same at typical alone | `checkerboard.bits_ok` | >= 512 bits | tt | 512: met |
| read_access | CLK to correct Q, farthest word, every bit changing | `read_access.t_access_ns` | <= 8 ns | ss_cold | 5.373 ns: met |
| wake_up | SLEEP release with a read at that edge, to correct Q | `wake.t_wake_ns` | <= 15 ns | ss_cold | 5.767 ns: met |
| hold_snm | hold SNM at 0.9 V, mean - 3 sigma | `hold_snm.snm_mv` | >= 120 mV | ss_cold, sf_cold, fs_hot | worst 278.6 mV (fs_hot): met |
| standby | standby current, whole macro | `standby.i_standby_na` | <= 250 nA | tt | 25.12 nA with 48 cells at 1: met |
| active_power | alternating reads and writes, 50 MHz | `active_power.p_active_uw` | <= 200 uW | tt | 86.44 uW (1.73 pJ a cycle): met |
| model_access | model against transistors, read access | `model_access.error_pct` | <= 15 % | every corner | 3.06 (tt), 4.65 (ss_cold), 1.72 (ff_hot), 4.17 (sf_cold), 3.20 % (fs_hot): met |
| standby_hot (stretch) | standby current, fast, 1.32 V, 125 C | `standby.i_standby_na` | <= 12 uA | ff_hot | 5.11 uA with 48 cells at 1: met |
| sequencer_bench | failures of the sequencer's self-checking bench around the model | `sequencer.failures` | 0 | tt (no corner) | 0: met |
| sequencer_reset | outputs unknown after reset | `sequencer.unknown_outputs` | 0 | tt (no corner) | 0: met |
| sequencer_setup | worst setup slack, slow and fast, 5 % derate | `sequencer_flow.setup_slack_ns` | >= 0 ns | tt (the flow's own corners) | 1.158 ns: met |
| sequencer_hold | worst hold slack, slow and fast, 5 % derate | `sequencer_flow.hold_slack_ns` | >= 0 ns | tt (the flow's own corners) | 0.182 ns: met |
| sequencer_routed | violations after detailed routing | `sequencer_flow.violations` | 0 | tt (no corner) | 0: met |
| model_read (project) | the model's own read access, farthest word | `model_access.t_model_ns` | <= 8 ns | ss_cold | 5.122 ns: met |
| alias (project) | write word 8, write word 0 inverted, read both (DR-6) | `alias.wrong_bits` | 0 bits | tt | 0: met |
| sleep_cut (project) | decoder leakage asleep against idle and awake | `decoder_sleep.cut_pct` | >= 80 % | tt, ff_hot | 87.40 % (tt), 85.23 % (ff_hot): met |
| sleep_loss (project) | decoder delay on the switches against ideal rails | `decoder_sleep.loss_pct` | <= 2.5 % | ss_cold | 2.400 %: met |
| wake_edges (project) | SLEEP falling 5 ns before and at a read's edge, 0.5 ns after a write's, then the words a half-captured address reaches (DR-3) | `wake_edges.errors` | 0 bits | tt, ss_cold, ff_hot | 0 in 5 reads at each: met |
| write_flip (project) | far WWL at VDD/2 to the cell flipping, mean + 3 sigma (DR-2) | `write_cell.t_flip_ns` | <= 8.9 ns | sf_cold, ss_cold, fs_hot | worst 0.287 ns (ss_cold): met |
| write_every_sample (project) | written cell and half-selected cell right in every sample | `write_cell.write_ok` | 1 in every sample | sf_cold, ss_cold, fs_hot | 1: met |
| read_sense (project) | RWL to SO, mean + 3 sigma | `read_column.t_read_ns` | <= 2.5 ns | ss_cold | 2.128 ns: met |
| read_margin (project) | lowest high RBL above the sense trip, 15 cells leaking, mean - 3 sigma | `read_column.rbl_margin_v` | >= 0.1 V | ff_hot | 0.313 V: met |
| read_every_sample (project) | Q right in every sample | `read_column.q_ok` | 1 in every sample | ss_cold, ff_hot | 1: met |
| decoder (decoder.toml) | WLEN rising to the farthest word line, extracted, ideal rails | `decoder.t_dec_ns` | <= 2 ns | ss_cold | 0.726 ns: met; DRC 0, LVS match |
| sleep_rails (sleep.toml) | decoder rails from the worst sleep bound to 0.95 / 0.05 VDD after SLPB rises | `sleep_rails.t_rail_ns` | <= 1.5 ns | ss_cold | 1.161 ns: met; DRC 0, LVS match |
| far_read (array.toml) | RWL15 rising to RBL0 at VDD/2 on the drawn array alone, 15 cells leaking | `array_read.t_rbl_ns` | <= 2 ns | ss_cold | 0.883 ns: met; DRC 0, LVS match |

Figures printed beside the rows by the same run:

| bench | corner | figures |
|---|---|---|
| checkerboard | each | `q_hold_errors` 0 and `pch_rwl_overlap_ns` 0 at each; `wl_overlap_ns` -9.47 (tt), -8.47 (ss_cold), -9.60 (ff_hot), -8.90 (sf_cold), -8.97 (fs_hot) (DR-1: at most -5); `qle_pchb_margin_ps` (the Q latch closed before the precharge starts) 175, 571, 139, 434, 344 ps; `rbl_high_min_v` 1.095, 0.828, 1.202, 0.831, 0.821 V; `wbl_read_max_v` 34, 24, 46, 23, 26 mV, in the same corner order; the sense trip of each corner is in the datasheet |
| read_access, wake | ss_cold | `read_ok` 1 |
| standby | tt | 25.12 nA, 25.10 nA in the window before it (settled); by block: array 11.19, decoder with switches 2.44, column circuits 7.40, control 4.08 nA; with CLK running at 50 MHz in sleep 26.05 nA (the clock's share 0.94 nA); power-up with SLEEP = 1: 23.6 nA, lowest RBL 1.20 V; sleep right after a read that discharged every RBL: lowest RBL 1.20 V |
| standby | ff_hot | 5109.9 nA in both windows; by block: array 2430, decoder with switches 410, column circuits 1458, control 811 nA; CLK running 5120.8 nA (share 10.9 nA); power-up 5028.9 nA, lowest RBL 1.320 V, after the discharging read 1.320 V |
| decoder_sleep | tt, ff_hot, ss_cold | decoder current idle 19.16, 2779 and 0.685 nA and asleep 2.41, 410.3 and 0.0878 nA, in that corner order; at ss_cold RWL15 0.6953 ns against 0.6844 ns on ideal rails, WWL15 0.7937 against 0.7751 ns |
| hold_snm | ss_cold, sf_cold, fs_hot | mean and sigma of the 100 samples (benches/snm.py's figures in each sample's post.log): ss_cold 395.4 and 8.0 mV, sf_cold 394.7 and 5.4 mV, fs_hot 305.0 and 8.8 mV |
| model_access | each | model and transistors 1.863 and 1.922 ns (tt), 5.122 and 5.372 (ss_cold), 1.556 and 1.583 (ff_hot), 3.900 and 4.070 (sf_cold), 3.554 and 3.672 ns (fs_hot); at ss_cold the terms are t_ctrl 2.513, t_dec 0.694, RBL 20.65 fF x (0.9 - 0.638) V / 12.58 uA = 0.429, t_sense 1.043 and t_out 0.443 ns; model wake 5.515 ns (ss_cold), model standby 28.65 nA (tt) and 5430 nA (ff_hot) |
| sequencer | - | 8,000 cycles from seed 1071: 314 wakes (176 with a read at the wake edge), 310 sleep entries, 1,672 reads and 1,404 writes, 3 resets in mid-run |

Plots (`doc/plots.py`, from runs named in each caption):

![Read of word 15 at ss_cold](doc/img/read_access_ss_cold.png)

*Read of the farthest word at ss_cold, Q preset to its inverse:
`signoff sim signoff/lazywake.toml read_access --corner ss_cold`, 2026-12-23, schematic decoder
(5.31 ns; 5.37 ns with the decoder, the switches and the array extracted in the run above).*

![Hold butterfly at ss_cold](doc/img/butterfly_ss_cold_sample1.png)

*Hold butterfly of mismatch sample 1 at ss_cold:
`signoff sim signoff/lazywake.toml hold_snm --corner ss_cold`, 2026-12-23.*

The model's read access and wake over VDD and temperature with the transistor figures on top,
and its standby current over temperature (`make model-sweep`, 2026-12-24; tables in
`doc/sweeps/`). The datasheet has these with the hold butterflies under mismatch.

![Model read access and wake](doc/img/model_access.png)

The rows' figures are those of that run's `spec/table.md` (build/signoff/NAME/spec/), and
`doc/electrical.md` lists every figure of every corner. Rows and limits are the specification's
(`signoff/lazywake.limits.toml`, locked; `signoff lock` passes); project rows carry their
reasons in `signoff/lazywake.toml`. Every row of the four configurations is met, and the planted
faults are caught: the macro's four (sleep header off, decoder A[3] stuck high, the cell's read
access device at L = 4 um in schematic and layout alike, SLEEP released at the issuing edge), the
decoder's layout fault and the array's (one cell's read-stack source drawn to VVDDc, which LVS
must refuse). In that run `signoff/decoder.toml`, `signoff/sleep.toml` and
`signoff/lazywake.toml` ended `SIGNOFF PASS` and `signoff/array.toml` `SIGNOFF FAIL`: its fault
was built with `make layout`, whose extraction refuses the mismatch before the LVS check can,
so the tool counted no catch. The fault now builds with `make gds`, and the clean-clone CI run
of commit ffa2046, which changes that and the documents only, ends `SIGNOFF PASS` on all four
configurations with the same values of every row and the same iterations of every run (its CPU
seconds are not a measurement: other jobs loaded the machine).
`signoff/pending` lists the project's own open items: two crossings of the ranges where the
sleep switches miss a project row, the checkerboard's run time against the plan's 15
CPU-minutes a corner, the whole CI run's CPU time, which is over the 180 CPU-minutes of the
budget, and the retention mode, not built yet.

## Retention mode

With SLEEP = 1, RET = 1 feeds every column's array supply VVDDc from a second supply VDDR
(0.54 to 0.66 V) through one minimum NMOS a column and a two-NMOS head in lw_ctrl that the 16
columns share. RET forces the VDD headers off and cuts the clamp from VDD; the periphery stays on
VDD. The switches' and the head's gates sit at VDD, so VVDDc reaches VDDR only where VDD - Vtn is
above VDDR: at VDD = 0.9 V it settles below VDDR, near VDD - Vtn. Figures of the clean-clone CI
run of commit 8f1f19c (the first with the mode), each supply's current printed apart:

| row | requirement | figure | limit | corner | result |
|---|---|---|---|---|---|
| retention_power (project) | power in retention, both supplies | `standby.p_ret_nw` | <= 20 nW | tt | 18.58 nW (14.12 nA from VDD, 2.73 nA from VDDR) with 48 cells at 1: met |
| retention_power_hot (project) | the same at the leakage corner | `standby.p_ret_nw` | <= 4,200 nW | ff_hot | 4,510.7 nW (2,848 nA from VDD, 1,138 nA from VDDR) with 48 cells at 1: unmet, in `signoff/pending` |
| retention_data (project) | every word read back after retention | `retention.wrong_bits` | 0 bits | ss_cold, fs_hot, ff_hot | 0 in 16 reads at each: met |
| retention_exit (project) | RET falling to VVDDc and every stored 1 within 5 % of VDD | `retention.t_ret_exit_ns` | <= 5 ns | ss_cold | 1.604 ns: met |
| retention_wake (project) | RET and SLEEP falling at one CLK falling edge, read at the next rising edge | `retention.t_wake_ns` | <= 15 ns | ss_cold | 5.375 ns: met |
| retention_supplies (project) | VDDR's current at 0.66 V with VDD off | `supply_states.i_vddr_off_na` | <= 1 nA | tt, ff_hot | 0.0009 nA (tt), 0.592 nA (ff_hot): met |
| retention_snm (project) | hold SNM with VVDD at VDDR, bulks on VDD, mean - 3 sigma | `hold_snm_retention.snm_mv` | >= 60 mV | fs_hot at 0.9 and 1.32 V | worst 88.5 mV (1.32 V): met; the 0.9 V case is a margin at VVDD = VDDR, which the array does not reach at that supply |

The planted fault `retention_clamp_uncut` (the clamp left on VDD in retention) must fail
retention_power. In the same run the sequencer flow's new rows held (`sequencer_antennas` 0
nets, `sequencer_constrained` 0 endpoints), and every earlier row kept its verdict except the
checkerboard at ff_hot, which stopped with a time step too small at 961.1 ns and stands in
`signoff/pending` with the retention power at ff_hot. The retention deck costs 25,022 to 28,532
iterations a corner (979 to 1,131 CPU-s), far over the few CPU-minutes the plan gave it. That run
took 319.5 CPU-minutes in all (19,011 s user and 159 s system, 58 min 9 s on 8 cores), against
195.0 in the run of commit 7c09a8e: the retention benches add about 60 CPU-minutes, and the
checkerboard's CPU seconds an iteration rose by about a third for reasons not yet found. The
lazywake configuration ended `SIGNOFF FAIL` on the checkerboard's ff_hot run, now in
`signoff/pending`; its five planted faults were caught.

## Drawn blocks

Areas as the sign-off tool prints them (`lw_*.area_um2`, the CI run above); each block passes
DRC and LVS in its own configuration.

| block | drawn as | area | per bit |
|---|---|---|---|
| lw_array | 16 x 16 cells of 3.12 x 3.15 um, a replica row and straps | 2,781.5 um2 | 10.9 um2 |
| lw_decoder | 16 row cells and the replica row, address gates, predecoders, enable drivers | 3,491.9 um2 | |
| lw_sleep | the 224 um header and the 60 um footer | 543.4 um2 | |

The column circuits and the control are not drawn yet. For scale, from the kit's LEF sizes: a
flip-flop file of the kit's cells would need 67.1 um2 a bit for its storage alone (an
sg13g2_dfrbpq_1 with an sg13g2_mux2_1 for the write enable), and the kit's smallest single-port
SRAM (RM_IHPSG13_1P_256x8, 2,048 bits) takes 8.6 um2 a bit with its periphery. The nine-transistor
cell with its separate read stack is larger than the kit's six-transistor one.

![array layout](doc/img/lw_array.png)

## Changes from the reference architecture

The macro carries "A 100MHz to 1GHz, 0.35V to 1.5V Supply 256 x 64 SRAM Block using Symmetrized
9T SRAM Cell with Controlled Read" (VLSI Design 2008) to this process, with five changes:

- The body-bias symmetrizing loop is left out: it needs an isolated p-well for the cell NMOS.
- The replica-bitline frequency scaling is left out: a PMIC runs at a fixed clock.
- Every device is sg13_lv MOS (`sg13_lv_nmos`, `sg13_lv_pmos`): the design keeps a single
  threshold.
- The NMOS sleep device gates the NAND stacks rather than a buffer chain. In the reference the
  NANDs sit off-off stacked and the footer serves the buffer stages whose sleep output is 1; in
  this decoder every stage with sleep output 1 is a NAND (the address gates are NORs with output
  0), so the footer puts the NAND stacks themselves on VGNDd and adds the super cut-off to them.
- The merged PMOS header is a long-channel device (224 um at L 0.35 um). At minimum length no
  width met both of the reference's figures in this process (a cut of 80 % and a loss of 2.5 %):
  the widths that kept the loss under 2.5 % cut only 67 % to 74 % (doc/failures.md).

## Set-up and run

On a fresh machine with the kit under `$PDK_ROOT`, ngspice 45, KLayout, Icarus Verilog, Yosys,
OpenROAD with its flow scripts under `$FLOW_HOME` and `signoff` on the path:

```
make sim     # installs the Python packages, runs the checkerboard at tt and prints its result
make test    # installs the Python packages, runs the Python tests and the whole sign-off run
```

`make test` is what CI runs (`.ci/run`). It draws the layouts and extracts the array, then runs
`signoff run` on every configuration in `signoff/`: `decoder.toml`, `sleep.toml`, `array.toml`
and `lazywake.toml`.

## Sign-off

`signoff` is the sign-off tool this project needs; it is installed on the machine, not part of
this repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF
OPEN` means every failing item stands in `signoff/pending`, which CI prints; the macro is not
signed off while anything is open.

## How the benches run

Every bench is a plain ngspice deck under `benches/`. The macro benches include
`benches/harness.sp`: each input (CLK, A, WE, EN, D, SLEEP) comes from a unit PWL scaled to
`{vdd}` with 100 ps edges through a kit `sg13g2_buf_2` on its own supply, each Q carries 20 fF,
and currents and power are read from the macro's own VDD source only. CLK is 50 MHz, 50 % duty;
inputs change at CLK falling. `benches/stimulus.py` writes the waveforms and the data each read
must return (`benches/stim/`); `benches/post.py` reads the run's waves and prints the figures.

- The macro benches start their transient from initial conditions (cell states by `.ic`, other
  nodes at 0 V) with a first idle cycle, because the whole macro's operating point did not
  converge at ss_cold; the standby bench starts from an operating point at 0.3 VDD, asleep.
  The registers of lw_ctrl come up metastable from 0 V, so the stimulus holds the time step to
  0.1 ns over the first 12 ns (a PWL with a corner every 0.1 ns).
- `signoff/lazywake.toml` gives lw_decoder, lw_sleep and lw_array their layouts (`make layout`
  writes `build/gds/`) with `parasitics = "c"`, so every macro bench simulates their extraction.
  The array's netlist is Magic's extraction with the couplings to the cells' inner nodes split
  to VSS (`netlist/ground_couplings.py`): the same access time, at two thirds of the cost of a
  Newton iteration (doc/extraction.md). A flat extraction joins the hierarchy with `_`, so the
  benches' `.ic` lines name a cell's node `xdut.xarr.xc15_0_s`.
- The cell and decoder benches that stand for part of the array take its wire loads from
  `benches/array_loads.sp` (`make array-loads`), which `tests/test_array_loads.py` holds to the
  extraction.
- The standby bench runs the macro through `benches/lw_rf16x16_blocks.sp`, a copy of
  `lw_rf16x16` written by `benches/blocks.py` in which each block draws from its own 0 V
  ammeter on VDD; the row's figure is still the whole VDD source. At the end of the sleep CLK
  runs for nine cycles (three to settle, six measured) with SLEEP still high.
- Figures are judged at the end of each cycle (0.25 ns before the next CLK rising edge).
- `checkerboard.bits_ok` counts a bit as right when Q holds it at the end of its read and, where
  a write follows, still holds it at the end of that write (Q must not move in writes: DR-6).
- Simulator settings under which the macro runs legal traffic: gear at reltol 1e-3 for the
  function benches (checkerboard, alias, traffic, wake_edges, active_power, standby) and gear at
  reltol 1e-4 for the timing benches (read_access, wake). `make traffic` (640 ns of random reads,
  writes and idle cycles) reads right at all five corners on these settings. The damped
  trapezoid that the landed function benches used stops with a time step too small at the end
  of a precharge pulse once the array is drawn (doc/failures.md); a system bench around the
  macro should use gear.

## The model, the sequencer and the datasheet

`rtl/lw_rf16x16_model.sv` is a real-number SystemVerilog model with the macro's ports. Its read
access is the sum of block terms, t_ctrl + t_dec + C_rbl (VDD - V_trip) / I_read + t_sense +
t_out, and its wake read adds the rails' lateness; it also gives the standby current (the sum of
the blocks' leakages asleep, from VDD), the retention currents of each supply and the read
energy (a read and the cycle after it, less two idle cycles at a fixed address). A break of the
SLEEP or RET contract makes Q and every word that the break can write unknown. The command bench `model_access`
(`benches/model_access.py`) takes every term from block runs at the run's corner, through
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`: lw_ctrl, lw_sleep and lw_decoder (extracted) with the
16 column read blocks on PCHB and QLE and the farthest word's 16 cells on its RWL; one column of
16 cells with its lw_colread for the trip, the read current, the RBL capacitance and the sense
and output delays; each block's leakage asleep; and, for retention, one cell on VDDR, one column
write block in retention and one column's exit from it (t_ret_exit). It writes the parameters, runs the model in
Icarus (`benches/model_access_tb.sv`) and the read_access deck on the transistors in the same
folder, both on the read_access measurement with the two words that it writes preset instead
(80 ns for 120; at ss_cold the transistors read 5.3719 ns this way and 5.3733 ns in the
read_access bench, both in the clean-clone CI run of commit 7c09a8e), and prints `error_pct`,
`t_model_ns` and `t_transistor_ns`, with the error of the model's RBL term against the column's
own read (`rbl_error_pct`, the model's RBL term is short at every corner, so the model is
optimistic). No fit constant is taken. The project row `model_read` holds the model's own read to 8 ns at
ss_cold, and the planted fault `cell_read_access_long` (the cell's M8 at L = 4 um) must fail it.
`make model-sweep` runs the block terms over VDD and temperature at each process corner outside
CI and writes `doc/sweeps/access.md`, `doc/sweeps/standby.md` and the datasheet's curves; those
figures are the model's.

`rtl/lw_seq.sv` is the sleep-and-wake sequencer. `benches/sequencer.sh` runs its self-checking
bench around the model in Icarus (`benches/sequencer_tb.sv`: 8,000 cycles of random requests,
sleep requests and retention requests from seed 1071, a scoreboard, SLEEP and RET checked
against the requests and the contract at the macro's pins, two-edge resets awake, asleep and in
retention, and any contract break the model reports after the power-up reset counted as a
failure), and `benches/sequencer_flow.sh` takes it through the kit's stock OpenROAD-flow-scripts
flow (`flow/lw_seq/`) at the slow and fast Liberty corners with a 5 % derate to a routed,
finished layout, and prints the worst setup and hold slack, the routing violations, the nets
that break the antenna rules and the endpoints that no timing check reaches. Q's minimum input
delay in its SDC is the control's CLK to WLEN delay at the fastest point (ff, 1.32 V, -40 C). The planted fault `sequencer_sleep_at_issue` releases SLEEP at the rising edge that
issues the held access and must fail the bench.

`doc/datasheet.md` is written for the team that integrates the macro; its electrical table
(`doc/electrical.md`) is generated by `doc/electrical.py` from a sign-off run's values
(`make electrical RUN="..."`).

## Bench run times (design review DR-8)

From the logs of the clean-clone CI run of commit 8f1f19c, the first with the retention mode
(`python3 doc/runtimes.py build/signoff/lazywake` in the clone after `make test`, nothing else
running until its last minutes): runs, simulated time, accepted time steps, Newton iterations
and CPU seconds, one thread a run, 8 runs at once on 8 cores; the mismatch samples of a corner
share one line with their sum. For a deck the CPU is ngspice's analysis time; for a command bench
(model_access, sequencer, sequencer_flow) it is the CPU time of every program the bench ran
(its `cpu.txt`), and the simulated time is not given. The five planted faults of the macro rerun
one bench each on a patched copy (the `faults/...` lines). hold_snm is two DC sweeps a sample
(300 samples in all) and prints no analysis time. The checkerboard at ff_hot stopped at 961.1 ns
(its line counts the run up to the stop).

| bench | corner | runs | simulated (us) | time steps | iterations | CPU (s) |
|---|---|---|---|---|---|---|
| faults/cell_read_access_long/run: model_access | ss_cold | 1 | - | - | - | 353.0 |
| faults/decoder_a3_stuck_high/run: alias | tt | 1 | 0.120 | 1321 | 4688 | 177.8 |
| faults/retention_clamp_uncut/run: standby | tt | 1 | 400.320 | 1978 | 7346 | 309.8 |
| faults/sequencer_sleep_at_issue/run: sequencer | tt | 1 | - | - | - | 0.2 |
| faults/sleep_header_off/run: wake | ss_cold | 1 | 0.120 | 1925 | 6887 | 260.7 |
| active_power | tt | 1 | 0.240 | 2261 | 8827 | 391.3 |
| alias | tt | 1 | 0.120 | 1328 | 4721 | 161.9 |
| checkerboard | ff_hot | 1 | 1.340 | 8140 | 74000 | 1379.7 |
| checkerboard | fs_hot | 1 | 1.340 | 9927 | 44746 | 1647.4 |
| checkerboard | sf_cold | 1 | 1.340 | 10477 | 48836 | 1735.1 |
| checkerboard | ss_cold | 1 | 1.340 | 10507 | 49825 | 1785.8 |
| checkerboard | tt | 1 | 1.340 | 10916 | 47291 | 1733.8 |
| decoder_sleep | ff_hot | 1 | - | 2002 | 4732 | 46.9 |
| decoder_sleep | ss_cold | 1 | - | 1958 | 4660 | 44.5 |
| decoder_sleep | tt | 1 | - | 2021 | 4853 | 52.3 |
| hold_snm | fs_hot | 100 | - | - | - | - |
| hold_snm | sf_cold | 100 | - | - | - | - |
| hold_snm | ss_cold | 100 | - | - | - | - |
| hold_snm_retention | fs_hot_vdd_0.9 | 100 | - | - | 135036 | 7.4 |
| hold_snm_retention | fs_hot_vdd_1.32 | 100 | - | - | 134139 | 9.3 |
| model_access | ff_hot | 1 | - | - | - | 356.7 |
| model_access | fs_hot | 1 | - | - | - | 298.7 |
| model_access | sf_cold | 1 | - | - | - | 354.6 |
| model_access | ss_cold | 1 | - | - | - | 412.5 |
| model_access | tt | 1 | - | - | - | 372.2 |
| read_access | ss_cold | 1 | 0.120 | 2440 | 9195 | 343.4 |
| read_column | ff_hot | 100 | - | 41054 | 119868 | 193.4 |
| read_column | ss_cold | 100 | - | 34226 | 102444 | 143.7 |
| retention | ff_hot | 1 | 0.730 | 7462 | 26690 | 1057.6 |
| retention | fs_hot | 1 | 0.730 | 6769 | 25022 | 978.6 |
| retention | ss_cold | 1 | 0.730 | 7310 | 28532 | 1130.5 |
| sequencer | tt | 1 | - | - | - | 0.3 |
| sequencer_flow | tt | 1 | - | - | - | 72.3 |
| standby | ff_hot | 1 | 400.320 | 2002 | 7404 | 298.4 |
| standby | tt | 1 | 400.320 | 1984 | 7361 | 315.6 |
| supply_states | ff_hot | 1 | 0.020 | - | 301 | 10.1 |
| supply_states | tt | 1 | 0.020 | - | 1438 | 55.7 |
| wake | ss_cold | 1 | 0.120 | 1969 | 7203 | 248.6 |
| wake_edges | ff_hot | 1 | 0.310 | 2373 | 9169 | 297.3 |
| wake_edges | ss_cold | 1 | 0.310 | 2198 | 9164 | 295.4 |
| wake_edges | tt | 1 | 0.310 | 2343 | 8854 | 284.0 |
| write_cell | fs_hot | 100 | - | 37994 | 127116 | 127.3 |
| write_cell | sf_cold | 100 | - | 39134 | 137107 | 135.8 |
| write_cell | ss_cold | 100 | - | 36820 | 129690 | 128.7 |

Sum of the CPU times above: at least 18,008 CPU-s (300.1 CPU-minutes). The whole CI run
(`bash .ci/run`, measured with `/usr/bin/time -v`) took 58 min 9 s on 8 cores and 19,011 CPU-s
of user time plus 159 s of system time, 319.5 CPU-minutes in all, far over the 180 CPU-minutes of
the run-time budget; `signoff/pending` lists it (ci_run_time). The run of commit 7c09a8e, with
the array drawn and extracted but without the retention mode, took 195.0 CPU-minutes (28 min
39 s): there the checkerboard took 44,918 to 49,518 iterations and 1,231 to 1,361 CPU-s a corner,
about 27 ms an iteration, against about 35 ms here for the same iterations, which is not
explained yet. The retention deck (25,022 to 28,532 iterations a corner) and the longer standby
deck add about 60 CPU-minutes.

Against the landed run (commit 3bb1c0a, 173.7 CPU-minutes) the drawn array and its replica row
cost the macro decks about 3 % more iterations (read_access at ss_cold 9,179 against 8,900), the
array's couplings split to VSS keep that cost small (doc/extraction.md: read_access at ss_cold
on Magic's whole extraction took 452.9 CPU-s), and wake_edges pays back 11,400 to 14,200
iterations a corner with its shorter stimulus (310 ns for 760).

## Files

| path | what |
|---|---|
| `netlist/lw_*.sp` | one block a file, hand-written subcircuits with the reason for each size |
| `netlist/lw_array.py` | writes `netlist/lw_array.sp` (the 256 cells and the replica row) |
| `netlist/ground_couplings.py` | the array netlist the macro benches simulate, from Magic's extraction |
| `benches/array_loads.py` | writes `benches/array_loads.sp`, the drawn array's wire loads for the cell and decoder benches |
| `benches/*.sp` | ngspice decks, one a bench; `benches/harness.sp` drives the macro |
| `benches/stimulus.py` | writes `benches/stim/` (input waveforms and expected data) |
| `benches/post.py`, `benches/snm.py` | read a run's waves and print its figures |
| `signoff/lazywake.toml` | the sign-off configuration; `signoff/pending` the open items |
| `layout/lw_decoder.py`, `layout/lw_sleep.py`, `layout/lw_array.py` | the drawn decoder, sleep switches and array (`make layout` writes `build/gds/`); `layout/render.py` draws their pictures (`make layout-img`) |
| `signoff/decoder.toml`, `signoff/sleep.toml`, `signoff/array.toml` | the drawn blocks' own configurations (DRC, LVS, one row each) |
| `tests/` | Python tests, `tests/cases/` their inputs, and `tests/faults/` the planted faults |
| `rtl/lw_rf16x16_model.sv`, `rtl/lw_seq.sv` | the macro's real-number model and the sleep-and-wake sequencer |
| `benches/model_access.py`, `benches/model_access_tb.sv` | the model bench (block runs, the model in Icarus, the transistor read) |
| `benches/sequencer.sh`, `benches/sequencer_tb.sv` | the sequencer's self-checking bench and reset test |
| `benches/sequencer_flow.sh`, `flow/lw_seq/` | the sequencer through the kit's OpenROAD flow, and its slack at both corners |
| `doc/datasheet.md`, `doc/electrical.md` | the datasheet and its electrical table (`doc/electrical.py`) |
| `doc/sweeps.py`, `doc/sweeps/` | the model sweeps' tables and curves (`make model-sweep`) |
| `doc/` | interfaces, the design review table (`design_review.rst`), design failures, the extraction (`extraction.md`) and the crossings (`crossings.md`, `make crossings`) |
