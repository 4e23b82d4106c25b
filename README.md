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

Ports of `lw_rf16x16`: `CLK A[3:0] WE EN D[15:0] SLEEP Q[15:0] VDD VSS`. Polarities and the
timing contract between the blocks are in `doc/interfaces.md`.

## Results

Figures of the sign-off run `make test` through `bash .ci/run` on a clean clone with an empty
HOME, 2026-12-24, commit 3bb1c0a (`signoff run` on `signoff/decoder.toml`, `signoff/sleep.toml`
and `signoff/lazywake.toml`, 8 jobs). All three end `SIGNOFF PASS`. The decoder and the sleep switches are simulated from
their extraction in every macro bench; the array, the column circuits and the control from
their schematics with wire loads. The tool's table labels each row 'met on the schematic'
because those other blocks are schematic; read access, wake and the rest are taken with the
extracted decoder and switches. Mismatch: 100 fixed-seed samples a corner.

| row | requirement | figure | limit | corner | result |
|---|---|---|---|---|---|
| checkerboard | checkerboard and inverse, march order, 50 MHz | `checkerboard.bits_ok` | >= 512 bits | tt, ss_cold, ff_hot, sf_cold, fs_hot | 512 at each: met |
| checkerboard_tt | the same at typical alone | `checkerboard.bits_ok` | >= 512 bits | tt | 512: met |
| read_access | CLK to correct Q, farthest word, every bit changing, extracted decoder | `read_access.t_access_ns` | <= 8 ns | ss_cold | 5.406 ns: met |
| wake_up | SLEEP release with a read at that edge, to correct Q | `wake.t_wake_ns` | <= 15 ns | ss_cold | 5.803 ns: met |
| hold_snm | hold SNM at 0.9 V, mean - 3 sigma | `hold_snm.snm_mv` | >= 120 mV | ss_cold, sf_cold, fs_hot | worst 278.6 mV (fs_hot): met |
| standby | standby current, whole macro | `standby.i_standby_na` | <= 250 nA | tt | 24.72 nA: met |
| active_power | alternating reads and writes, 50 MHz | `active_power.p_active_uw` | <= 200 uW | tt | 84.79 uW (1.70 pJ a cycle): met |
| model_access | model against transistors, read access | `model_access.error_pct` | <= 15 % | every corner | 2.31 (tt), 3.36 (ss_cold), 0.93 (ff_hot), 3.06 (sf_cold), 2.43 % (fs_hot): met |
| standby_hot (stretch) | standby current, fast, 1.32 V, 125 C | `standby.i_standby_na` | <= 12 uA | ff_hot | 5.05 uA: met |
| sequencer_bench | failures of the sequencer's self-checking bench around the model | `sequencer.failures` | 0 | tt (no corner) | 0: met |
| sequencer_reset | outputs unknown after reset | `sequencer.unknown_outputs` | 0 | tt (no corner) | 0: met |
| sequencer_setup | worst setup slack, slow and fast, 5 % derate | `sequencer_flow.setup_slack_ns` | >= 0 ns | tt (the flow's own corners) | 1.158 ns: met |
| sequencer_hold | worst hold slack, slow and fast, 5 % derate | `sequencer_flow.hold_slack_ns` | >= 0 ns | tt (the flow's own corners) | 0.182 ns: met |
| sequencer_routed | violations after detailed routing | `sequencer_flow.violations` | 0 | tt (no corner) | 0: met |
| model_read (project) | the model's own read access, farthest word | `model_access.t_model_ns` | <= 8 ns | ss_cold | 5.225 ns: met |
| alias (project) | write word 8, write word 0 inverted, read both (DR-6) | `alias.wrong_bits` | 0 bits | tt | 0: met |
| sleep_cut (project) | decoder leakage asleep against idle and awake | `decoder_sleep.cut_pct` | >= 80 % | tt, ff_hot | 87.40 % (tt), 85.23 % (ff_hot): met |
| sleep_loss (project) | decoder delay on the switches against ideal rails | `decoder_sleep.loss_pct` | <= 2.5 % | ss_cold | 2.265 %: met |
| wake_edges (project) | SLEEP falling 5 ns before, at, 0.5 ns after the edge, read-back after each (DR-3) | `wake_edges.errors` | 0 bits | tt, ss_cold, ff_hot | 0 in 27 reads at each: met |
| write_flip (project) | far WWL at VDD/2 to the cell flipping, mean + 3 sigma (DR-2) | `write_cell.t_flip_ns` | <= 8.9 ns | sf_cold, ss_cold, fs_hot | worst 0.231 ns (ss_cold): met |
| write_every_sample (project) | written cell and half-selected cell right in every sample | `write_cell.write_ok` | 1 in every sample | sf_cold, ss_cold, fs_hot | 1: met |
| read_sense (project) | RWL to SO, mean + 3 sigma | `read_column.t_read_ns` | <= 2.5 ns | ss_cold | 2.391 ns: met |
| read_margin (project) | lowest high RBL above the sense trip, 15 cells leaking, mean - 3 sigma | `read_column.rbl_margin_v` | >= 0.1 V | ff_hot | 0.314 V: met |
| read_every_sample (project) | Q right in every sample | `read_column.q_ok` | 1 in every sample | ss_cold, ff_hot | 1: met |
| decoder (decoder.toml) | WLEN rising to the farthest word line, extracted, ideal rails | `decoder.t_dec_ns` | <= 2 ns | ss_cold | 0.680 ns: met; DRC 0, LVS match |
| sleep_rails (sleep.toml) | decoder rails from the worst sleep bound to 0.95 / 0.05 VDD after SLPB rises | `sleep_rails.t_rail_ns` | <= 1.5 ns | ss_cold | 1.161 ns: met; DRC 0, LVS match |

Figures printed beside the rows by the same run:

| bench | corner | figures |
|---|---|---|
| checkerboard | each | `q_hold_errors` 0 and `pch_rwl_overlap_ns` 0 at each; `wl_overlap_ns` -9.56 (tt), -8.68 (ss_cold), -9.67 (ff_hot), -9.07 (sf_cold), -9.17 (fs_hot) (DR-1: at most -5); `rbl_high_min_v` 1.193, 0.864, 1.311, 0.895, 0.895 V; `wbl_read_max_v` 14, 22, 11, 19, 11 mV; sense trip on a slow ramp 0.826, 0.483, 0.971, 0.588, 0.585 V (0.69, 0.54, 0.74, 0.65, 0.65 VDD), in the same corner order |
| read_access, wake | ss_cold | `read_ok` 1 |
| standby | tt | 24.72 nA, 24.70 nA in the window before it (settled); by block: array 11.14, decoder with switches 2.44, column circuits 7.14, control 3.99 nA; with CLK running at 50 MHz in sleep 25.65 nA (the clock's share 0.94 nA); power-up with SLEEP = 1: 23.6 nA, lowest RBL 1.20 V; sleep right after a read that discharged every RBL: lowest RBL 1.20 V |
| standby | ff_hot | 5050.8 nA in both windows; by block: array 2428, decoder with switches 410, column circuits 1405, control 808 nA; CLK running 5061.7 nA (share 10.9 nA); power-up 5008 nA, lowest RBL 1.320 V, after the discharging read 1.320 V |
| decoder_sleep | tt, ff_hot, ss_cold | decoder current idle 0.685, 2779, 19.16 nA and asleep 0.0878, 410.3, 2.41 nA; at ss_cold RWL15 0.6735 ns against 0.6632 ns on ideal rails, WWL15 0.7451 against 0.7286 ns |
| hold_snm | ss_cold, sf_cold, fs_hot | mean and sigma of the 100 samples (benches/snm.py's figures in each sample's post.log): ss_cold 395.4 and 8.0 mV, sf_cold 394.7 and 5.4 mV, fs_hot 305.0 and 8.8 mV |
| model_access | each | model and transistors 1.739 and 1.780 ns (tt), 5.225 and 5.407 (ss_cold), 1.394 and 1.407 (ff_hot), 3.908 and 4.031 (sf_cold), 3.316 and 3.399 ns (fs_hot); at ss_cold the terms are t_ctrl 2.286, t_dec 0.661, RBL 17.94 fF x (0.9 - 0.638) V / 9.16 uA = 0.513, t_sense 1.302 and t_out 0.463 ns; model wake 5.617 ns (ss_cold), model standby 27.29 nA (tt) and 5305 nA (ff_hot) |
| sequencer | - | 8,000 cycles from seed 1071: 314 wakes (176 with a read at the wake edge), 310 sleep entries, 1,672 reads and 1,404 writes, 3 resets in mid-run |

Plots (`doc/plots.py`, from runs named in each caption):

![Read of word 15 at ss_cold](doc/img/read_access_ss_cold.png)

*Read of the farthest word at ss_cold, Q preset to its inverse:
`signoff sim signoff/lazywake.toml read_access --corner ss_cold`, 2026-12-23, schematic decoder
(5.31 ns; 5.41 ns on the extracted decoder in the run above).*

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
reasons in `signoff/lazywake.toml`. Every row of the three configurations is met and the four
planted faults of the macro (sleep header off, decoder A[3] stuck high, the cell's read access
device at L = 4 um, SLEEP released at the issuing edge) and the decoder's layout fault are caught,
so each run ends `SIGNOFF PASS`. `signoff/pending` still lists the project's own open items: two
crossings of the ranges where the sleep switches miss a project row, the checkerboard's run
time against the plan's 15 CPU-minutes a corner, and the whole CI run's CPU time, which stands
at the 180 CPU-minutes of the budget.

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
the blocks' leakages asleep) and the read energy. The command bench `model_access`
(`benches/model_access.py`) takes every term from block runs at the run's corner, through
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`: lw_ctrl, lw_sleep and lw_decoder (extracted) with the
16 column read blocks on PCHB and QLE and the farthest word's 16 cells on its RWL; one column of
16 cells with its lw_colread for the trip, the read current, the RBL capacitance and the sense
and output delays; and each block's leakage asleep. It writes the parameters, runs the model in
Icarus (`benches/model_access_tb.sv`) and the read_access deck on the transistors in the same
folder, both on the read_access measurement with the two words that it writes preset instead
(80 ns for 120; at ss_cold the transistors read 5.4066 ns this way and 5.4063 ns in the
read_access bench, both in the clean-clone CI run of commit 3bb1c0a), and prints `error_pct`, `t_model_ns` and `t_transistor_ns`.
No fit constant is taken. The project row `model_read` holds the model's own read to 8 ns at
ss_cold, and the planted fault `cell_read_access_long` (the cell's M8 at L = 4 um) must fail it.
`make model-sweep` runs the block terms over VDD and temperature at each process corner outside
CI and writes `doc/sweeps/access.md`, `doc/sweeps/standby.md` and the datasheet's curves; those
figures are the model's.

`rtl/lw_seq.sv` is the sleep-and-wake sequencer. `benches/sequencer.sh` runs its self-checking
bench around the model in Icarus (`benches/sequencer_tb.sv`: 8,000 cycles of random requests
and sleep requests from seed 1071, a scoreboard, the SLEEP contract checked at the macro's pins,
and a reset test), and `benches/sequencer_flow.sh` takes it through the kit's stock
OpenROAD-flow-scripts flow (`flow/lw_seq/`) at the slow and fast Liberty corners with a 5 %
derate to a routed, finished layout, and prints the worst setup and hold slack and the routing
violations. The planted fault `sequencer_sleep_at_issue` releases SLEEP at the rising edge that
issues the held access and must fail the bench.

`doc/datasheet.md` is written for the team that integrates the macro; its electrical table
(`doc/electrical.md`) is generated by `doc/electrical.py` from a sign-off run's values
(`make electrical RUN="..."`).

## Bench run times (design review DR-8)

From the logs of the sign-off run above (`python3 doc/runtimes.py build/signoff/lazywake` in the
clone after `make test`): runs, simulated time, accepted time steps, Newton iterations and CPU
seconds, one thread a run, 8 runs at once on 8 cores; the mismatch samples of a corner share one
line with their sum. For a deck the CPU is ngspice's analysis time; for a command bench
(model_access, sequencer, sequencer_flow) it is the CPU time of every program the bench ran
(its `cpu.txt`), and the simulated time is not given. The four planted faults rerun one bench
each on a patched copy (the `faults/...` lines). hold_snm is two DC sweeps a sample (300
samples in all) and prints no analysis time. The standby sleep phases run with CLK low and
TMAX 1 us.

| bench | corner | runs | simulated (us) | time steps | iterations | CPU (s) |
|---|---|---|---|---|---|---|
| faults/cell_read_access_long/run: model_access | ss_cold | 1 | - | - | - | 195.8 |
| faults/decoder_a3_stuck_high/run: alias | tt | 1 | 0.120 | 1104 | 3912 | 100.4 |
| faults/sequencer_sleep_at_issue/run: sequencer | tt | 1 | - | - | - | 0.2 |
| faults/sleep_header_off/run: wake | ss_cold | 1 | 0.120 | 1900 | 6739 | 171.5 |
| active_power | tt | 1 | 0.240 | 2196 | 8445 | 216.3 |
| alias | tt | 1 | 0.120 | 1095 | 3889 | 102.2 |
| checkerboard | ff_hot | 1 | 1.340 | 7590 | 35239 | 892.3 |
| checkerboard | fs_hot | 1 | 1.340 | 7353 | 36618 | 928.1 |
| checkerboard | sf_cold | 1 | 1.340 | 7443 | 40370 | 1028.1 |
| checkerboard | ss_cold | 1 | 1.340 | 7322 | 40397 | 1038.4 |
| checkerboard | tt | 1 | 1.340 | 7843 | 37133 | 949.5 |
| decoder_sleep | ff_hot | 1 | - | 1992 | 4707 | 36.7 |
| decoder_sleep | ss_cold | 1 | - | 1957 | 4666 | 37.9 |
| decoder_sleep | tt | 1 | - | 2011 | 4832 | 38.0 |
| hold_snm | fs_hot | 100 | - | - | - | - |
| hold_snm | sf_cold | 100 | - | - | - | - |
| hold_snm | ss_cold | 100 | - | - | - | - |
| model_access | ff_hot | 1 | - | - | - | 203.2 |
| model_access | fs_hot | 1 | - | - | - | 182.8 |
| model_access | sf_cold | 1 | - | - | - | 196.4 |
| model_access | ss_cold | 1 | - | - | - | 216.3 |
| model_access | tt | 1 | - | - | - | 209.4 |
| read_access | ss_cold | 1 | 0.120 | 2399 | 8900 | 230.3 |
| read_column | ff_hot | 100 | - | 40949 | 118710 | 136.4 |
| read_column | ss_cold | 100 | - | 34518 | 103748 | 124.7 |
| sequencer | tt | 1 | - | - | - | 0.2 |
| sequencer_flow | tt | 1 | - | - | - | 55.9 |
| standby | ff_hot | 1 | 300.320 | 1853 | 6870 | 187.1 |
| standby | tt | 1 | 300.320 | 1820 | 6825 | 190.3 |
| wake | ss_cold | 1 | 0.120 | 1930 | 6931 | 175.6 |
| wake_edges | ff_hot | 1 | 0.760 | 5177 | 20550 | 500.8 |
| wake_edges | ss_cold | 1 | 0.760 | 5014 | 23391 | 578.4 |
| wake_edges | tt | 1 | 0.760 | 5265 | 21708 | 545.0 |
| write_cell | fs_hot | 100 | - | 35933 | 119053 | 100.7 |
| write_cell | sf_cold | 100 | - | 37172 | 128959 | 106.3 |
| write_cell | ss_cold | 100 | - | 34957 | 122109 | 103.1 |

Sum of the CPU times above: 9,778 CPU-s (163.0 CPU-minutes). `signoff/decoder.toml` adds
15.4 s (its decoder bench at ss_cold) and `signoff/sleep.toml` a transient that prints no
analysis time. The whole CI run (`bash .ci/run`, measured with `/usr/bin/time -v`) took 27 min
38 s on 8 cores and 10,332 CPU-s of user time plus 88 s of system time, 173.7 CPU-minutes in
all: the benches, the model, the sequencer's bench and flow, the four faults, the layouts, the
extractions, DRC and LVS of the two drawn blocks, the post scripts and the Python tests. That is
inside the 180 CPU-minutes of the run-time budget in this run. The CPU time of a
run varies by up to 10 % from one CI run to the next on this machine with the same iterations
(the checkerboard took 942 to 1,064 CPU-s a corner in the run of commit b3d5370 and 892 to 1,038
in this one), so the margin is thin: the clean-clone CI run of commit 9dc7087, which changes a
docstring and the documents only, gave the same figures and SIGNOFF PASS three times in 28 min
24 s and 10,686 + 93 CPU-s, 179.6 CPU-minutes, inside the budget by 0.4 minutes; the run of
commit 5fe3e31 (the review's model fix), again with the same figures, took 28 min 58 s and
10,709 + 92 CPU-s, 180.02 CPU-minutes, over it by 1 CPU-second. The whole run therefore stands
at the budget, not inside it, and `signoff/pending` lists it (ci_run_time). The checkerboard stays over the plan's 900 CPU-s a corner except at ff_hot;
doc/failures.md records the tolerance attempts.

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
