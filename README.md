# lazywake-regfile

A 256-bit register-file macro (16 words x 16 bits) on IHP SG13G2, sg13_lv MOS only, for a
power-management chip that sleeps most of its life. Its main figure is the time from sleep
release to the first correct read. It keeps its data through sleep at full VDD while its decoder
and word-line chain are cut off by a zigzag super-cut-off scheme, and it reads a word in the same
cycle that releases sleep.

Everything here is hand-written SPICE on `sg13_lv_nmos` and `sg13_lv_pmos`, simulated with
ngspice 45 on the kit under `$PDK_ROOT`: 9T bit cells, a zigzag super-cut-off 4-to-16 decoder,
skewed-inverter sense, floating-VDD write assist and sleep switches, with the control logic the
macro needs to run. This is the first cut of the whole macro: every block on transistors, working at typical, with
every transistor row of the specification simulated; corners and mismatch are run and printed,
not closed. The model, the sequencer, the layouts and the datasheet are not built yet
(`signoff/pending`).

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
timing contract between the blocks are in `docs/interfaces.md`.

## Results

RESULTS_TABLE

Rows and limits are the specification's (`signoff/lazywake.limits.toml`, locked). Every row not
met yet stands in `signoff/pending` with its best figure and the reason.

## Changes from the reference architecture

The macro carries "A 100MHz to 1GHz, 0.35V to 1.5V Supply 256 x 64 SRAM Block using Symmetrized
9T SRAM Cell with Controlled Read" (VLSI Design 2008) to this process, with three changes:

- The body-bias symmetrizing loop is left out: it needs an isolated p-well for the cell NMOS.
- The replica-bitline frequency scaling is left out: a PMIC runs at a fixed clock.
- Every device is sg13_lv MOS (`sg13_lv_nmos`, `sg13_lv_pmos`): the design keeps a single
  threshold.

## Set-up and run

On a fresh machine with the kit under `$PDK_ROOT`, ngspice 45 and `signoff` on the path:

```
make sim     # installs the Python packages, runs the checkerboard at tt and prints its result
make test    # installs the Python packages, runs the Python tests and the whole sign-off run
```

`make test` is what CI runs (`.ci/run`). It ends with `signoff run signoff/lazywake.toml -j 8`.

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
- Figures are judged at the end of each cycle (0.25 ns before the next CLK rising edge).
- `checkerboard.bits_ok` counts a bit as right when Q holds it at the end of its read and, where
  a write follows, still holds it at the end of that write (Q must not move in writes: DR-6).
- Timing benches (read_access, wake) use gear with reltol 1e-4; the function benches gear with
  the default reltol 1e-3, to stay inside the run-time budget (read access at ss_cold by
  `signoff sim signoff/lazywake.toml read_access --corner ss_cold`, 2026-12-23: 5.31 ns with
  reltol 1e-4, 5.38 ns with 1e-3).

## Bench run times (design review DR-8)

BENCH_TIMES

## Files

| path | what |
|---|---|
| `netlist/lw_*.sp` | one block a file, hand-written subcircuits with the reason for each size |
| `netlist/lw_array.py` | writes `netlist/lw_array.sp` (the 256 cells and their wire loads) |
| `benches/*.sp` | ngspice decks, one a bench; `benches/harness.sp` drives the macro |
| `benches/stimulus.py` | writes `benches/stim/` (input waveforms and expected data) |
| `benches/post.py`, `benches/snm.py` | read a run's waves and print its figures |
| `signoff/lazywake.toml` | the sign-off configuration; `signoff/pending` the open items |
| `tests/` | Python tests, and `tests/faults/` the planted faults of the sign-off run |
| `docs/` | interfaces, the review table, design failures |
