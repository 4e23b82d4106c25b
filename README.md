# lazywake-regfile

A 256-bit register-file macro (16 words x 16 bits) on IHP SG13G2, sg13_lv MOS only, for a
power-management chip that sleeps most of its life. Its main figure is the time from sleep
release to the first correct read. It keeps its data through sleep at full VDD while its decoder
and word-line chain are cut off by a zigzag super-cut-off scheme, and it reads a word in the same
cycle that releases sleep.

Everything here is hand-written SPICE on `sg13_lv_nmos` and `sg13_lv_pmos`, simulated with
ngspice 45 on the kit under `$PDK_ROOT`: 9T bit cells, a zigzag super-cut-off 4-to-16 decoder,
skewed-inverter sense, floating-VDD write assist and sleep switches, with the control logic the
macro needs to run. The decoder and the sleep switches are drawn with the kit's KLayout PCells
(`layout/`), pass DRC and LVS in their own configurations, and every macro bench simulates their
extraction; the array, the column circuits and the control stay schematic with their wire loads.
The corners, the cell under mismatch and the crossings of the ranges are run. The model, the
sequencer and the datasheet are not built yet (`signoff/pending`).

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

Figures of the sign-off run `make test` (`signoff run signoff/lazywake.toml -j 8`, through
`bash .ci/run` on a clean clone, 2026-12-23, commit 8ac6491); every transistor figure is on the
schematic netlists with their wire loads (no block is drawn yet). Mismatch: 100 fixed-seed
samples a corner.

| row | requirement | figure | limit | corner | result |
|---|---|---|---|---|---|
| checkerboard | checkerboard and inverse, march order, 50 MHz | `checkerboard.bits_ok` | >= 512 bits | tt, ss_cold, ff_hot, sf_cold, fs_hot | 512 at each: met |
| checkerboard_tt (project) | the same at typical | `checkerboard.bits_ok` | >= 512 bits | tt | 512: met |
| read_access | CLK to correct Q, farthest word, every bit changing | `read_access.t_access_ns` | <= 8 ns | ss_cold | 5.31 ns: met on the schematic decoder (the row asks for the extracted one: pending) |
| wake_up | SLEEP release with a read at that edge, to correct Q | `wake.t_wake_ns` | <= 15 ns | ss_cold | 5.59 ns: met |
| wake_edges (project) | SLEEP falling 5 ns before, at, 0.5 ns after the edge; 16-word read-back after each | `wake_edges.errors` | 0 bits | tt | 0 of 816 bits: met |
| hold_snm | hold SNM at 0.9 V, mean - 3 sigma | `hold_snm.snm_mv` | >= 120 mV | ss_cold, sf_cold, fs_hot | worst 278.6 mV (fs_hot): met |
| standby | standby current, whole macro | `standby.i_standby_na` | <= 250 nA | tt | 25.4 nA: met |
| active_power | alternating reads and writes, 50 MHz | `active_power.p_active_uw` | <= 200 uW | tt | 81.1 uW (1.62 pJ a cycle): met |
| model_access | model against transistors | `model_access.error_pct` | <= 15 % | every corner | no model yet: pending |
| standby_hot (stretch) | standby current, fast, 1.32 V, 125 C | `standby.i_standby_na` | <= 12 uA | ff_hot | 4.97 uA: met |

Figures printed beside the rows by the same run:

| bench | corner | figures |
|---|---|---|
| checkerboard | each | `q_hold_errors` 0; `wl_overlap_ns` -9.58 (tt), -8.84 (ss_cold), -9.69 (ff_hot), -9.19 (sf_cold), -9.18 (fs_hot) (DR-1: at most -5); `pch_rwl_overlap_ns` 0; `rbl_high_min_v` 1.191, 0.894, 1.309, 0.894, 0.893 V; sense trip on a slow ramp 0.824, 0.478, 0.963, 0.587, 0.582 V (0.69, 0.53, 0.73, 0.65, 0.65 VDD), in the same corner order |
| read_access, wake | ss_cold | `read_ok` 1 |
| standby | tt | 25.42 nA late window, 25.42 nA the window before it (settled); power-up with SLEEP = 1: 24.3 nA, lowest RBL 1.20 V; sleep right after a read that discharged every RBL: lowest RBL 1.20 V |
| standby | ff_hot | 4.97 uA late and earlier window; power-up 4.89 uA, lowest RBL 1.32 V; after the discharging read 1.32 V |
| hold_snm | ss_cold, sf_cold, fs_hot | mean and sigma of the 100 samples (benches/snm.py on each run folder): ss_cold 395.4 and 8.0 mV, sf_cold 394.7 and 5.4 mV, fs_hot 305.0 and 8.7 mV |

Plots (`doc/plots.py`, from runs named in each caption):

![Read of word 15 at ss_cold](doc/img/read_access_ss_cold.png)

*Read of the farthest word at ss_cold, Q preset to its inverse:
`signoff sim signoff/lazywake.toml read_access --corner ss_cold`, 2026-12-23 (5.31 ns).*

![Hold butterfly at ss_cold](doc/img/butterfly_ss_cold_sample1.png)

*Hold butterfly of mismatch sample 1 at ss_cold:
`signoff sim signoff/lazywake.toml hold_snm --corner ss_cold`, 2026-12-23.*

The rows' figures are those of that run's `spec/table.md` (build/signoff/lazywake/spec/). Rows
and limits are the specification's (`signoff/lazywake.limits.toml`, locked). The run ends
`SIGNOFF OPEN`: everything that fails stands in `signoff/pending` with its reason (today the row
model_access, whose model is not built, and the parts not built yet).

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

On a fresh machine with the kit under `$PDK_ROOT`, ngspice 45, KLayout and `signoff` on the path:

```
make sim     # installs the Python packages, runs the checkerboard at tt and prints its result
make test    # installs the Python packages, runs the Python tests and the whole sign-off run
```

`make test` is what CI runs (`.ci/run`). It draws the layouts, then runs `signoff run` on every
configuration in `signoff/`: `decoder.toml`, `sleep.toml` and `lazywake.toml`.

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
- `signoff/lazywake.toml` gives lw_decoder and lw_sleep their layouts (`make layout` writes
  `build/gds/`) with `parasitics = "c"`, so every macro bench simulates their extraction.
- The standby bench runs the macro through `benches/lw_rf16x16_blocks.sp`, a copy of
  `lw_rf16x16` written by `benches/blocks.py` in which each block draws from its own 0 V
  ammeter on VDD; the row's figure is still the whole VDD source. At the end of the sleep CLK
  runs for nine cycles (three to settle, six measured) with SLEEP still high.
- Figures are judged at the end of each cycle (0.25 ns before the next CLK rising edge).
- `checkerboard.bits_ok` counts a bit as right when Q holds it at the end of its read and, where
  a write follows, still holds it at the end of that write (Q must not move in writes: DR-6).
- Timing benches (read_access, wake) use gear with reltol 1e-4; the function benches gear with
  the default reltol 1e-3, to stay inside the run-time budget (read access at ss_cold by
  `signoff sim signoff/lazywake.toml read_access --corner ss_cold`, 2026-12-23: 5.31 ns with
  reltol 1e-4, 5.38 ns with 1e-3).

## Bench run times (design review DR-8)

From the logs of the sign-off run above (`python3 doc/runtimes.py build/signoff/lazywake/spec`
after `make test`): simulated time, accepted time steps, Newton iterations and ngspice's analysis
time in CPU seconds, one thread a run, 8 runs at once on 8 cores. The sleep phases of standby
run with CLK low and TMAX 100 ns. hold_snm is two DC sweeps a sample (300 samples in all) and
prints no analysis time; one line stands for each corner's samples.

| bench | corner | simulated (us) | time steps | iterations | CPU (s) |
|---|---|---|---|---|---|
| active_power | tt | 0.240 | 1967 | 8341 | 240.418 |
| checkerboard | ff_hot | 1.340 | 11145 | 46435 | 1322.79 |
| checkerboard | fs_hot | 1.340 | 10088 | 44183 | 1271.19 |
| checkerboard | sf_cold | 1.340 | 10754 | 48308 | 1404.19 |
| checkerboard | ss_cold | 1.340 | 10758 | 49834 | 1410.66 |
| checkerboard | tt | 1.340 | 11461 | 49395 | 1416.25 |
| hold_snm | fs_hot_sample_1 | dc | - | - | - |
| hold_snm | sf_cold_sample_1 | dc | - | - | - |
| hold_snm | ss_cold_sample_1 | dc | - | - | - |
| read_access | ss_cold | 0.120 | 2129 | 8390 | 250.847 |
| standby | ff_hot | 500.140 | 6221 | 15148 | 474.493 |
| standby | tt | 500.140 | 6251 | 15432 | 472.724 |
| wake | ss_cold | 0.120 | 1633 | 6415 | 193.19 |
| wake_edges | tt | 1.240 | 9283 | 40221 | 1132.41 |

The whole CI run (`bash .ci/run`) took 50 minutes on 8 cores: 27 minutes of benches (the
checkerboard at five corners, about 24 minutes each, in parallel) and then 22 minutes for the two
planted faults, which rerun the checkerboard at tt and the wake bench at ss_cold on patched
copies. The checkerboard's 24 minutes are over the plan's budget of 15 minutes a corner (the
architecture's run-time note); the 60-minute limit of the whole run holds. Both faults were caught: `decoder_a3_stuck_high` brought `checkerboard_tt` to 384 bits,
`sleep_header_off` brought `wake_up` to 19.8 ns (no correct read in the cycle).

## Files

| path | what |
|---|---|
| `netlist/lw_*.sp` | one block a file, hand-written subcircuits with the reason for each size |
| `netlist/lw_array.py` | writes `netlist/lw_array.sp` (the 256 cells and their wire loads) |
| `benches/*.sp` | ngspice decks, one a bench; `benches/harness.sp` drives the macro |
| `benches/stimulus.py` | writes `benches/stim/` (input waveforms and expected data) |
| `benches/post.py`, `benches/snm.py` | read a run's waves and print its figures |
| `signoff/lazywake.toml` | the sign-off configuration; `signoff/pending` the open items |
| `layout/lw_decoder.py`, `layout/lw_sleep.py` | the drawn decoder and sleep switches (`make layout` writes `build/gds/`); `layout/render.py` draws their pictures (`make layout-img`) |
| `signoff/decoder.toml`, `signoff/sleep.toml` | the drawn blocks' own configurations (DRC, LVS, one row each) |
| `tests/` | Python tests, `tests/cases/` their inputs, and `tests/faults/` the planted faults |
| `doc/` | interfaces, the design review table (`design_review.rst`), design failures, the extraction (`extraction.md`) and the crossings (`crossings.md`, `make crossings`) |
