# lazywake-regfile: design failures met, with cause and fix

Each entry: what failed, in which run, why, and what changed. Newest last.

## SNM script read a healthy butterfly as no eye
- Seen: `signoff sim signoff/lazywake.toml hold_snm --corner ss_cold` printed snm_mv = 0 for most
  samples whose curves were plainly bistable.
- Cause: the script looked for sign changes of the gap between the curves to find the stable
  points, but the sweeps start and stop at the stable points, so they are not crossings.
- Fix: find the metastable point as the one crossing where the gap turns from + to -, and take
  each eye's largest gap on its own side; `tests/test_snm.py` checks it against a square search.

## Power-up from 0 V stopped the simulator
- Seen: `signoff sim signoff/lazywake.toml standby --corner tt` with the supplies ramping from 0 V
  stopped with 'timestep too small' at 0.16 to 0.32 V, at nodes of the kit input buffers or of the
  macro's inputs; the same with reltol 1e-4, with trapezoidal integration, with a 20 ns ramp and
  with the input buffers on a steady supply.
- Cause: not found. It stops at nodes of the kit's buffers and of the macro's inputs alike, with
  every device in deep subthreshold; the waves before the stop were not examined.
- Fix: the power-up ramp of the standby bench starts at 0.3 VDD (1 us to VDD, TMAX 100 ns); the
  lowest RBL and the current are then taken over the second half of the power-up sleep.

## Operating point of the whole macro hung at ss_cold
- Seen: `signoff sim signoff/lazywake.toml wake --corner ss_cold` (and read_access) had not left
  ngspice's dynamic gmin stepping after 20 minutes; at tt the same operating point took seconds
  to minutes.
- Cause: at ss, -40 C the off currents are near 1e-14 A, and the nodes between off devices (the
  off-off stacks of the decoder, the read stacks of 256 cells) are all but floating, so Newton on
  the full 13,000-equation system barely converges.
- Fix: every macro bench starts its transient from initial conditions (`uic` in
  benches/macro_tran.sp): cell states by .ic, other nodes at 0 V, and a first idle cycle that
  loads the registers before any access is judged. read_access at ss_cold then ran in 103 s.

## The standby power-up stopped again once it started from initial conditions
- Seen: in the first whole `signoff run`, standby at tt stopped with 'timestep too small' at
  50 ns (VDD about 0.4 V, node of the CLK input buffer); ff_hot passed.
- Cause: starting from 0 V on every node (uic) brings back the low-voltage trouble of a ramp
  from 0 V, whatever the ramp's start.
- Fix: the standby bench alone starts from an operating point at 0.3 VDD with SLEEP = 1 (it
  converged there at tt in `signoff sim signoff/lazywake.toml standby --corner tt`, 25.4 nA),
  the others keep uic.

## The checkerboard at ss_cold ran out of time after its transient
- Seen: in the first whole `signoff run`, the checkerboard's transient at ss_cold was written
  after 23 minutes (like the other corners), but the run was still going at 50 minutes.
- Cause: the sense trip was taken by a DC sweep of the whole deck after the transient; at
  ss_cold each DC point of the 3,800-device macro converges as badly as its operating point.
- Fix: the trip instance's RBL is ramped from VDD to 0 V over the transient itself (under
  1 mV/ns) and the trip is read off that ramp; no DC analysis remains in the macro benches.

## The planted sleep-header fault crashed instead of failing wake_up
- Seen: in the first whole `signoff run`, the fault `sleep_header_off` (header gate tied to VDD)
  stopped the patched wake bench with 'timestep too small' at 7.7 ns (ss_cold), before any
  access: a crash is no catch. Also, a wrong wake read made the post script exit 1 (no figure),
  which is an error of the run, not a failed row.
- Cause: the gate tied straight to VDD left the simulator stuck in the settle cycle (not found
  why); and DR-4 asks for the row to fail, so a read that never comes right needs a figure.
- Fix: the patch holds the header off through its gate driver (driver input tied to VSS, gate at
  VDD), which simulates; a read that never gives the right word now prints the whole window to
  the next CLK edge as its time (a lower bound: 19.8 ns at ss_cold with the patch, by
  `signoff sim signoff/lazywake.toml wake --corner ss_cold` on a patched copy) and read_ok = 0.

## Block design failures met in the first cut of each block
Each was met in the block's own unit bench while it was designed (those benches are not kept
in the repository); the fix is in the block's netlist, with its reason beside the devices.
- lw_colread, sense trip: a plain skewed inverter stayed at 0.50 VDD at ss_cold even with a 4 um
  PMOS against a 0.15/2 um NMOS (the lv PMOS near its trip carries nA). Fix: the sense NMOS has
  its source on a diode-connected NMOS, which lifts the trip above VDD/2 at every corner. At
  ss_cold the trip stays below the plan's 0.6 VDD (the datasheet's sense-trip table); the read
  margin row (the lowest high RBL above the trip, 0.1 V) is what the read needs, and is met.
- lw_colread, read after a discharging read: at ss_cold SO stayed high after precharge, so a
  following read of 0 returned 1 (the degenerated sense NMOS takes tens of ns). Fix: an SO reset
  NMOS holds SO at 0 whenever QLE = 0 (it also keeps the keeper on in sleep).
- lw_colread, read time: the keeper set most of the read time at ss_cold (0.15/0.5 um: 3.2 ns
  RWL to Q). Fix: a 0.15/2 um keeper (2.3 ns), still holding a high RBL at ff_hot.
- lw_sleep, header: at 20 um the replica word line was 9.9 % slower than on ideal rails at
  ss_cold (the WWL driver's peak current). Fix: 48 um (under 4.5 %), its gate driven by a local
  inverter from SLPB so lw_ctrl's SLP does not carry 80 fF.
- lw_decoder, address path: AQ to the predecoded lines took 0.83 ns at ss_cold against about
  1 ns before WLEN. Fix: wider address-gate PMOS and predecoder drivers (0.71 ns).
- lw_ctrl, Q latch closing: QLE fell 10 ps after PCHB at tt (three series PMOS into 52 fF).
  Fix: the hold breaks from CKN, before CKI, with a wider pull-up path (QLE now leads by 73 ps
  or more at every corner).
- lw_ctrl, sleep hold release: SLP AND (SLP delayed) released the precharge hold 50 ps before
  the wake pulse started, and the precharge node dipped to 1.10 V at tt. Fix: the hold is SLP
  delayed alone, released about 200 ps after the wake pulse starts.

## Bench faults met while the benches were brought up
- The wake bench first preset Q by .ic on v(xdut.xcr{b}.q), which does not exist (Q is a port
  of lw_colread, so the node is the macro's Q): '.ic syntax error'. Q is now preset by a read of
  the inverse word, as design review DR-4 asks.
- The precharge/read-word-line overlap counted the first 0.13 ns of the start-up from 0 V (up
  to 0.15 ns at sf_cold in the first whole run); it is now counted from the first access slot.

## Sleep switches against the decoder_sleep rows
The decoder_sleep bench holds the decoder on its switches to a leakage cut of 80 % (tt, ff_hot)
and a delay loss of 2.5 % (ss_cold) against a copy on ideal rails. Three sizings were recorded
(scratch operating-point and transient runs of the bench's deck, 2026-12-23):
- Header 48 um and footer 10 um at L 0.13 um (the first cut with the footer under the NAND
  stacks): cut 70 % at tt, loss 5.4 % (RWL) and 7.4 % (WWL) at tt. Cause: every NAND pull-down
  passed through a footer a fifth of the stacks' width, and the WWL driver's charge through the
  header.
- Header 128 um and footer 60 um at L 0.13 um: loss 2.1 % at ss_cold, cut 67 % at tt. Cause: the
  operating points of the bench split the sleep current by device; the header passes its own off
  current into VVDDd (the rail sags only 50 to 75 mV), and the gate leakage of the word-line
  drivers' NMOS (their gates held at VDD through sleep) was a third of the rest.
- Fix: the drivers' NMOS halved (0.4 and 0.6 um), the NAND PMOS at 0.3 um and the predecoder
  NMOS at 0.6 um, which take gate leakage out of sleep; the header at L 0.35 um, 224 um, whose
  off current per unit of on current is lower; the footer 60 um. With the gate drivers of
  lw_sleep, `signoff sim signoff/lazywake.toml decoder_sleep --corner tt` (and ss_cold) gave a
  cut of 85.4 % at tt and a loss of 2.14 % at ss_cold, with the drawn switches.

## Header gate driver too slow for the wide header
- Seen: the 0.9 pF gate of the 224 um header through a 2 um driver NMOS; the footer gate driven
  from HG waited for it, and VGNDd took 1.49 ns back from the worst bound at ss_cold
  (`signoff sim signoff/sleep.toml sleep_rails --corner ss_cold --schematic`).
- Fix: a stacked pair of 8 um NMOS (the stack keeps its sleep leakage small) and a footer gate
  driven from SLPB by two inverters of its own; 1.09 ns on the extraction
  (`signoff run signoff/sleep.toml`).

## First layout of the sleep switches
- Seen: `signoff run signoff/sleep.toml` found HG shorted to SLPB in LVS (a via pad of SLPB on
  the Metal2 of the header driver's drain), contacts outside the poly bar at its ends, and
  Metal1 and Metal2 pads under the minimum area.
- Fix: the driver's drain runs down on its own Metal1 strip, the poly bars reach 0.15 um past the
  outer gates, and every via pad meets the minimum areas.

## The cell benches under mismatch
Met while write_cell and read_column were brought up:
- write_cell took 6 s a transient: a 5 ps print step set TMAX, and `reset` reloaded the kit for
  the run with FLT held at 0. Fix: a 0.1 ns step, and `alter` with a second transient.
- write_cell at ss_cold found no WWL fall: the stop time came before the slower decoder fall.
  Fix: the transient runs to 11.5 ns.
- REPL lagged the far WWL by 0.13 ns in the bench against 0.06 ns in the macro, because WWE came
  straight from a kit buffer and the replica's NAND3 switches all three inputs. Fix: WLEN goes
  through the decoder's own lw_decoder_en, as in the macro (0.08 ns at ss_cold).
- read_column at ss_cold, sample 74, gave no read although SO crossed at 2.85 ns: the bench's
  word line was 3 ns and Q was judged when RWL fell. Fix: 9 ns word lines as in the macro, and Q
  judged when QLE closes.
- benches/cellpost.py refused a DC sweep written from VDD downward, taking its first column for
  time (found by its own test). Fix: only a column named time must increase.
- lw_colread's latch took 0.62 ns from SO to Q at ss_cold, over its half of the sense-and-latch
  budget. Fix: the latch input NMOS pair at 0.6 um (0.47 ns,
  `signoff sim signoff/lazywake.toml read_column --corner ss_cold`).

## Macro start-up stopped once the decoder was extracted
- Seen: with layout/lw_decoder.py's extraction in the macro, read_access, wake and the
  checkerboard at ss_cold stopped with 'timestep too small' 6 to 7 ns into their start from 0 V,
  at the CLK input (`signoff sim signoff/lazywake.toml read_access --corner ss_cold`; wake and
  the ss_cold checkerboard in the clean-clone CI run of commit 3799e88). Halving the CKI driver in
  lw_ctrl made it appear in read_access too; restoring it cleared read_access but not the others.
- Cause: the waves of the ss_cold checkerboard up to the stop (all nodes saved) show the WE input
  register of lw_ctrl coming up metastable from 0 V and resolving at 7 ns (its output from 0.34 V
  to 0.01 V in one step) while the simulator took 1 ns steps through the quiet first cycle.
- Fix: every macro bench that starts from 0 V carries a 1 mV PWL source into 1 GOhm with a
  corner every 0.1 ns over the first 12 ns (benches/stimulus.py), so no step there is longer
  than 0.1 ns. A first try with a PULSE train of 120 pulses set no breakpoints and did not help.
  The ss_cold checkerboard then ran past 40 ns in a copy of that run folder.

## Checkerboard run time against looser simulator tolerances
The plan holds the checkerboard to 15 CPU-minutes a corner; on the drawn decoder it takes about
40 (2,300 to 2,500 CPU-s in the clean-clone CI run of commit 3799e88, eight runs at once).
Recorded attempts, each a checkerboard run on a copy of the tree with one `.option` line changed:
- reltol 2e-3, chgtol 1e-13, rshunt 1e12 (alone and together): stopped at 7 ns in the start-up
  (before the start-up breakpoints existed).
- First 300 ns at tt (`/tmp` copies of the CI run folder, breakpoints added): reltol 1e-3 489
  CPU-s, 3e-3 371 s, 5e-3 299 s, trtol 20 390 s, abstol 1e-10 with vntol 1e-5 489 s, trapezoidal
  integration 367 s. The whole checkerboard at tt with reltol 3e-3 kept every figure (512 bits,
  wl_overlap_ns -9.53 against -9.56, rbl_high_min_v 1.193 against 1.193, sense trip 0.8265
  against 0.8267 V) in 1,470 CPU-s.
- With the breakpoints, reltol 3e-3 stopped at 361 ns at ss_cold and 5e-3 at 41 ns (ss_cold) and
  540 ns (tt), each with a time step too small at the CLK input, on a clock edge that switches
  the whole control block at once.
- Kept then: gear at reltol 1e-3; the damped trapezoid below replaced it.
- On the damped trapezoid (xmu 0.4, reltol 1e-3), whole runs in copies of the ss_cold and
  sf_cold run folders of the clean-clone CI run of commit 2522e85: trtol 12 and 20, and chgtol
  4e-14 and 1e-13, each stopped with a time step too small between 41 and 91 ns, on the CLK
  buffer's inner node or the CLK pin.

## The ss_cold checkerboard stopped at 1080.7 ns
- Seen: in the clean-clone CI run of commit 2d009f3 the checkerboard at ss_cold (gear, reltol
  1e-3) stopped with 'timestep too small' at 1080.7 ns, reported at the CLK input, after 83,608
  Newton iterations for 8,683 time steps (9.6 a step; 4.2 at tt). A rerun of the same deck alone
  (`signoff sim signoff/lazywake.toml checkerboard --corner ss_cold`) stopped at the same time.
- Attempts, each the whole checkerboard in a copy of that run folder with its `.option` line
  changed, several runs at once on the 8 cores (CPU seconds of each run):
  - trapezoidal, reltol 1e-3: ran through at ss_cold (39,459 iterations, 1,070 s), tt and
    ff_hot; stopped at 1120.5 ns at sf_cold.
  - trapezoidal, reltol 2e-3: stopped at 53 ns at ss_cold.
  - trapezoidal with xmu 0.3 (more damping): stopped at 440.7 ns at ss_cold and 1031 ns at
    sf_cold.
  - gear, reltol 5e-4: ran through at ss_cold in 57,931 iterations (1,616 s), over the budget.
  - trapezoidal with xmu 0.4, reltol 2e-3: stopped at 71.8 ns at ss_cold and at sf_cold. The
    same at ss_cold with 5 fF on the CLK pin, with an ideal CLK driver in place of the kit
    buffer, with rshunt 1e9, with vntol 1e-5, with abstol 1e-10 and with both stopped between
    53 and 91 ns.
- Cause: every stop came 0.5 to 3.1 ns after a CLK edge, in the stretch where the edge runs
  through lw_ctrl's clock tree and precharge pulse one stage after another (0.2 to 0.4 ns a
  stage at ss_cold). The node the simulator names moved when the circuit around it changed (the
  CLK pin or the CLK buffer's inner node; with an ideal CLK driver, the A0 buffer's inner node),
  so it tells where the convergence test failed, not why. All node voltages of the 71.8 ns
  stop (saved in full) show steps of 0.2 to 0.25 ns accepted through that stretch, with the
  precharge pulse node going from 0.66 V to -0.07 V and back to 0.52 V in three steps. That fits
  a step accepted too long leaving a wrong point from which no shorter step converges; it was
  not traced further. At reltol 2e-3 the node and current tolerances (vntol, abstol, rshunt) did
  not move the stop; the integration formula and its damping did.
- Fix: the function benches checkerboard, wake_edges and alias use the
  trapezoidal formula damped by xmu 0.4 at reltol 1e-3. The checkerboard then runs through at
  all five corners, in 35,239 to 40,397 iterations against gear's 44,420 to 47,432 at the
  corners where gear runs, with the same figures (512 bits and no Q change in writes at each):

  | corner | wl_overlap_ns | rbl_high_min_v | wbl_read_max_v | sense trip (V) | iterations |
  |---|---|---|---|---|---|
  | tt | -9.562 (gear -9.560) | 1.1933 (1.1932) | 0.0141 (0.0168) | 0.82645 (0.82665) | 37,133 (46,006) |
  | ss_cold | -8.681 (gear at 5e-4: -8.725) | 0.8638 (0.8566) | 0.0218 (0.0243) | 0.48337 (0.48326) | 40,397 (57,931) |
  | ff_hot | -9.670 (-9.669) | 1.3109 (1.3107) | 0.0106 (0.0124) | 0.97088 (0.97079) | 35,239 (46,097) |
  | sf_cold | -9.071 (-9.060) | 0.8950 (0.8951) | 0.0188 (0.0185) | 0.58841 (0.58835) | 40,370 (47,432) |
  | fs_hot | -9.173 (-9.138) | 0.8951 (0.8950) | 0.0111 (0.0106) | 0.58535 (0.58533) | 36,618 (44,420) |

  wake_edges at tt: 0 errors in 27 reads with either formula, 18,092 iterations against 21,708.
  alias at tt: 0 wrong bits, and 16 under the planted decoder fault (3,889 iterations).
  active_power stays on gear: with the damped trapezoid it read 86.33 uW at tt, against 84.79
  uW with gear in the CI run of commit 2d009f3, a change in the figure itself.
  The margin of this choice is not known: xmu 0.3 stopped where 0.4 runs, so a change of the
  circuit or of a corner may need the step held short through each clock edge instead. The
  clean-clone CI run of commit 3f84d89 gave these figures again. Its ss_cold waves from 1079 to
  1102 ns show what is left of the trapezoid's ringing: after an edge a node alternates from
  step to step for about three steps, by up to 20 mV (RWL12 0.914, 0.894, 0.902, 0.899 V from
  1093.5 to 1094.1 ns, where gear at reltol 5e-4 rises to 0.907 V and settles; CLK 1, 9, 3 mV
  after its fall); Q0 shows none. The bench judges logic levels, far from this.

## Standby run time
The standby bench held its time step to 100 ns through 300 us of sleep (DR-8). With TMAX 1 us
the PWL edges of the inputs still set the steps of the awake phases, and at tt the bench gave
the same figures to four digits (24.717 nA, 25.653 nA with CLK running, the block currents and
both earlier windows) in 6,825 Newton iterations for 12,214 (TMAX 500 ns: 7,421).

## wake_edges stopped at ss_cold on the damped trapezoid
- Seen: with the DR-3 row taken at ss_cold and ff_hot as well as tt, wake_edges at ss_cold (the
  trapezoid damped by xmu 0.4, reltol 1e-3, as the checkerboard) stopped with a time step too
  small at 100.68 ns, 0.6 ns after the CLK falling edge that ends the first wake read, with the
  CLK pin named (`signoff sim signoff/lazywake.toml wake_edges --corner ss_cold`). ff_hot ran
  through (0 errors in 27 reads, 459 CPU-s).
- Attempts, each the whole bench in a copy of that run folder with its `.option` line changed:
  the same formula with itl4 40 stopped at the same time; gear at reltol 1e-3 ran through
  (0 errors in 27 reads, 23,391 iterations, 615 CPU-s), and gear with itl4 40 gave the same
  23,391 iterations, so itl4 is left out. Gear at tt and ff_hot: 0 errors in 27 reads, 21,708
  and 20,550 iterations, 581 and 539 CPU-s, against 562 and 459 s on the trapezoid.
- Fix: wake_edges runs on gear at reltol 1e-3, as before the trapezoid. This is the margin that
  the note above could not state: the damped trapezoid serves the checkerboard and alias, and not
  this bench at ss_cold.

## The planted read-stack fault of the model
- Seen: the row model_read needs a bit-cell slip that takes the model's read at ss_cold past
  8 ns. With M9 and M7 at L = 1.3 um for 0.13 um, the column's DC read current at ss_cold fell
  only from 9.16 to 5.46 uA (M8 at 1.3 um: 6.96 uA; all three: 5.02 uA), which leaves the model
  near 5.6 ns: the stack's series devices and body effect, not one device, set the current.
- Attempts, each the model bench's column runs at ss_cold on a patched copy: M9 and M7 at 13 um
  (0.88 uA in DC, but in the read transient the cell lost its stored 1 in the first nanosecond
  from 0 V, so the block run had no read to measure); M8 at 13 um (1.09 uA in DC, but RBL settled
  at 0.674 V against a trip of 0.638 V, where the keeper, its gate pulled below VSS by the
  sense's coupling, holds the cell's current); M9 and M7 at 4 um and 7 um (no read in the block
  run either); M8 at 7 um (RBL to the trip 5.2 ns and the sense 16.7 ns, so the read
  no longer completes within a cycle).
- Fix: the planted fault is M8 at L = 4 um, the smallest of these slips that takes the model
  past 8 ns and still leaves a read to measure: the model reads 9.94 ns at ss_cold (RWL 0.74 ns,
  read current 3.21 uA, sense 4.80 ns) and the transistors 10.84 ns (read right), so the row
  model_read fails and the model stays within 8.3 % of the transistors under the fault.
- With the drawn cell (M8 0.38 um wide) the fault keeps L = 4 um, in the schematic and the
  layout script alike: the model reads 9.01 ns at ss_cold (block runs of `signoff sim
  signoff/lazywake.toml model_access --corner ss_cold` with MODEL_ACCESS_BLOCKS_ONLY set, on a
  patched copy); at 5 and 7 um it reads 10.74 and 15.13 ns, with RBL and sense terms that leave
  the transistors' read little of its cycle.

## Two layout builds at once broke each other
- Seen: in the clean-clone CI run of commit b3d5370 the fault sleep_header_off stopped in its
  build (`make layout`): the kit's PCell library raised FileNotFoundError for
  /tmp/via_stack_code_pre.py. With four faults, the two that rebuild the layout started
  together; the library writes each preprocessed module to a fixed file under /tmp, imports it
  and deletes it, so one run deleted the other's file.
- Fix: `make layout` runs each KLayout script under `flock` on one lock file, so KLayout runs
  of the project never overlap. Two `make layout` started at once in two copies then both
  passed.

## The model's Q did not go unknown while its latch was open
- Seen: in a review trace of the model alone (a write, then reads of two words), Q went from the
  old word straight to the new one at the access time; the X from the latch opening (t_ctrl) to
  the access time never appeared. Each read scheduled both updates from one automatic task with
  fork and join_none, and under Icarus both forked threads saw the task's last arguments, so
  both applied the word at the access time.
- Fix: two always blocks, one for the latch opening and one for the data, started by one event
  with the read's word and time in module variables; tests/test_model.py now checks Q before the
  latch opens, in the window and after the access time. The model's access time (5.225 ns at
  ss_cold), the sequencer bench (0 failures) and its planted fault (315 failures) came out as
  before.

## The model bench's first block runs
- Seen: the column read first gave 3.29 ns from RWL to the trip at tt where the waves showed
  0.2 ns: the kit buffers start from 0 V (uic) and their outputs glitch to 0.65 V in the first
  5 ps (RWL at tt), so the first RWL crossing was that glitch. The leakage operating point left the bit cells at their
  metastable point (S and SB at 0.52 V, 7 uA a cell at tt) even with .nodeset, and with 1 GOhm
  steering resistors.
- Fix: the column read takes its edges after 2.9 ns, after the glitch and before RWL rises; each
  latch node of the leakage run is tied by a 0 V source to its block's supply or to VSS, so the
  supply also carries what the node's pull-up would (tt: 51 pA a cell, against 11.14 nA for the
  array of 256 in the standby bench).

## The drawn array
- Seen: the first cell drew M8's channel right against the Activ step from M9's width to its
  own, and DRC failed Act.c. Fix: the step sits 0.23 um from M9's gate and M8 0.07 um past it,
  which widens the cell to 3.12 um.
- Seen: REPL's extracted load was 15.3 fF against 25.1 fF on a WWL: a WWL couples 11.7 fF to the
  WWL of the row mirrored across its VDD rail, and the replica row has no row beyond it, so the
  write window (REPL tracking the far WWL) would have closed early. Fix: a Metal1 line on VDD
  above the replica row in that place; REPL then extracts at 24.5 fF (`make array-loads`, with
  and without the line).
- Seen: on the drawn array's RBL (Metal3 between VVDDc and WBLB, 18.9 fF of wire against the
  lumped 13.1 fF, and M8's drain diffusion twice the schematic's), `read_sense` at ss_cold was
  3.58 ns (mean + 3 sigma, limit 2.5 ns; nominal 2.56 ns). The waves show why the wire weighs
  so much: SO rises only once RBL is near 0.3 VDD, where the sense PMOS leaves subthreshold,
  so RBL must swing about 0.6 V at ss_cold whatever the DC trip (0.64 V) is.
- Attempts, nominal read_column runs at ss_cold with the extracted loads: (1) RBL moved to
  Metal4 over the gap between VVDDc and WBLB on Metal3: 13.4 fF of wire, nominal 2.10 ns;
  (2) the sense: a 2 um sense PMOS 2.07 ns, a keeper of L 3 or 4 um 2.07 and 2.08 ns, a keeper
  of L 1 um 2.40 ns, a sense NMOS of L 0.45 or 0.6 um or a longer source diode within 0.01 ns;
  (3) a wider read stack, M8 0.38 um and M7, M9 0.48 um (the stack's Activ 0.08 um lower, its
  gates ending 0.2 um from those of the mirrored row): nominal 1.64 ns.
- Fix: (1) and (3). `signoff sim signoff/lazywake.toml read_column --corner ss_cold,ff_hot`
  gives read_sense 2.128 ns at ss_cold (mean + 3 sigma of 100 samples) and read_margin
  0.221 V at its lowest corner; the sense stays as it was.

## Latch close against the next precharge
- Seen: the checkerboard's `qle_pchb_margin_ps` (QLE falling to PCHB falling at the CLK edge after
  a read) was about 40 ps at tt and ff_hot: QLE closes through CKN, a three-PMOS stack onto qleb
  and the QLE driver, while PCHB follows CKI through two fast gates, so a slow corner of the
  latch enables could see the precharge start with the latch still open.
- Fix: CKN's PMOS moved next to qleb (the stack above it is then charged before the edge) and
  widened with the QLE driver's NMOS, and the precharge start held back by a narrower pulse NAND
  NMOS and pch PMOS, with the delay chain lengthened from L 0.42 to 0.53 um to keep the pulse's
  width. The checkerboard prints the margin at every corner: 571, 139, 434 and 344 ps at
  ss_cold, ff_hot, sf_cold and fs_hot (`signoff sim signoff/lazywake.toml checkerboard --corner
  ss_cold,ff_hot,sf_cold,fs_hot`, on the drawn array, 2026-12-24), and tt in the README's run.

## The time step collapsed at the end of the precharge pulse
- Seen: with the drawn array in the macro benches, the checkerboard at tt (damped trapezoid, xmu
  0.4, reltol 1e-3) stopped with 'timestep too small' at 50.967 ns, and the traffic bench at
  ss_cold at 140.7 ns, both naming the CLK buffer's inner node. A traffic stimulus had stopped the
  landed macro the same way, 0.7 ns after a CLK edge.
- Where: the waves of the tt stop (every node saved) show the last step, 50.855 to 50.967 ns
  (0.112 ns), accepted across the end of the precharge pulse, where ckdn fell from 0.85 to 0.30 V
  and ckd and pulse_n rose by 0.39 and 0.66 V within it; no shorter step converged from there. The
  named node sits static at that time. No node lacks capacitance: every device of the blocks and
  of the extractions has its diffusions.
- Attempts, each the stopped deck cut to 120 ns (it stops at the same time) with one change:
  1 fF on the buffer's inner node, the landed lw_ctrl, the delay chain at L 0.42 um, the pulse
  NAND and pch at their former widths, the QLE gate's former stack order, Magic's whole
  extraction of the array, trtol 3, the undamped trapezoid and gear at reltol 1e-3 each ran
  through; itl4 40 stopped at the same time. A change anywhere near the pulse moves the stop
  rather than removing it: the damped trapezoid with rshunt 1e12 ran the whole checkerboard at
  tt (40,205 iterations) but stopped at 422.4 ns at ss_cold and at 210.9 ns at sf_cold. Holding
  the step to 0.1 ns for 3 ns after each CLK edge (a dummy source's corners) ran through with
  45 % more iterations.
- Cause: a step accepted too long through the stretch where a CLK edge runs stage by stage through
  lw_ctrl's clock tree and pulse, as in "The ss_cold checkerboard stopped at 1080.7 ns" above; the
  trapezoid's ringing leaves a point from which no shorter step converges. It is the integration,
  not a fault of the circuit.
- Fix: the function benches (checkerboard, alias and traffic) run on gear at reltol 1e-3, and the
  timing benches on gear at reltol 1e-4 as before. `signoff sim signoff/lazywake.toml traffic
  --corner tt,ss_cold,ff_hot,sf_cold,fs_hot` read its 11 reads with no wrong bit at every corner
  (22,019 to 24,484 iterations, 657 to 738 CPU seconds a corner), the checkerboard ran through
  at ss_cold, ff_hot, sf_cold and fs_hot with 512 bits right (44,918 to 49,518 iterations, 1,345
  to 1,487 s) and at tt (47,149 iterations, 1,348 s), and alias at tt reads no wrong bit (4,707
  iterations, 145 s), all on 2026-12-24. Gear costs the checkerboard more iterations than the
  damped trapezoid did on the landed macro, which the run-time row in `signoff/pending` carries.

## The model's energy windows
- Seen: the model's defaults, the tt figures of the clean-clone CI run of commit 3bb1c0a, gave an
  idle cycle 668.0 fF against a read's 666.8 fF. `signoff sim signoff/lazywake.toml model_access
  --corner tt` and `--corner ff_hot` on commit ffa2046 gave 680.8 and 786.5 fF for the read, 666.5
  and 766.3 fF for the idle cycle.
- Cause: the idle window followed the read, so it held the Q latch's closing and the address
  registers' return from word 15 to word 0, which both belong to the read.
- Fix: the front run has two idle cycles at a fixed address before the read. C_read is the charge
  of the read and the cycle after it less that of the two idle cycles, each window two cycles
  from a CLK falling edge, and C_idle is half the idle pair's. The same runs then gave C_read
  934.7 and 989.0 fF and C_idle 207.2 and 290.5 fF at tt and ff_hot. The model charges an idle
  cycle and C_read for each read. The front run grew from 100 to 140 ns, 5,725 to 7,537
  iterations at tt.

## The sequencer bench missed what the datasheet promises
- Seen: the bench checked SLEEP's edges against CLK only, so a sequencer that dropped SLEEP
  without a request or never raised it under sleep_req passed. Its resets lasted three falling
  edges (the power-up one three and a half cycles) where the datasheet asks for two, none came
  while the macro slept, and the two contract breaks that the model reported during the power-up
  reset (SLEEP unknown at CLK rising) went uncounted, as any later one would have.
- Fix: at each falling edge the bench checks SLEEP and RET against the requests sampled there,
  resets last two falling edges and come in turn after a read, after a write, in standby and in
  retention, and any break the model reports after the power-up reset is a failure.

## A RET rising with SLEEP went unreported
- Seen: a sequencer changed to raise RET at the same edge as SLEEP (a trial copy) passed the RET
  checks of both the model and the bench. Only the bench's request check caught it.
- Cause: both blocks that check RET rising read the time of SLEEP's last rise, which SLEEP's own
  block writes in the same time step, and they ran first.
- Fix: the RET-rising checks wait with #0, as the SLEEP-falling check already did. The trial copy
  then failed with "RET rose less than a cycle after SLEEP" from both.

## VDDR leaked into VVDDc and VDD with VDD off
- Seen: `signoff sim signoff/lazywake.toml supply_states --corner ff_hot` on the first cut of the
  retention mode, one minimum NMOS a column from VDDR to VVDDc, drew 24.7 nA from VDDR at VDD =
  0 V against the 1 nA of the row retention_supplies; 6.3 nA of it went on into VDD.
- Cause: each switch sits at Vgs = 0 with all of VDDR across it, and the header, whose gate is at
  0 V with VDD, holds VVDDc within 2 mV of VDD, so nothing lifts the switch's source. A minimum
  NMOS leaks 1.6 nA there at ff_hot. Operating points of single devices at ff_hot gave no way out
  within one device a column: the halo makes a longer L leak more (3.7 nA at 0.18 um, 12 nA at
  0.35 um), and two devices in series in each column leak 0.62 nA a column, 10 nA in all.
- Fix: the column switches draw from a rail VRET that two minimum NMOS in series, shared by the
  16 columns, feed from VDDR in lw_ctrl. With VDD off VRET settles 1.5 mV up, the column switches
  carry what the stack lets through, and the same bench draws 0.59 nA from VDDR at ff_hot (0.15 nA
  of it into VDD) and 0.9 pA at tt. Below its range VDD draws the most from VDDR, 1.05 nA, at 66 mV,
  where the RET buffers are half on.

## The supply-states bench stopped on a VDD ramp from 0 V
- Seen: `signoff sim signoff/lazywake.toml supply_states --corner ff_hot` as a transient (VDD off
  for 2 us, then a 1 us ramp, every input low) stopped with a time step too small at 2.175 us,
  VDD at 0.23 V, at node xbclk.net1 of the CLK input buffer; the same with rshunt 1e12. Swept as
  operating points, up and then down in a second sweep, the second sweep's start at VDD = 1.2 V
  failed gmin and source stepping at tt and was still in the simulator's transient operating
  point after 10 CPU-minutes.
- Cause: the ramp's stop is the one of "Power-up from 0 V stopped the simulator" (not found). The
  macro's operating point from scratch is the one of "Operating point of the whole macro hung at
  ss_cold", which needs minutes at tt.
- Fix: one sweep of operating points, VDD from 0 V to vdd and back in steps of 2.5 % of vdd, each
  from the one before (1,257 iterations at tt, 301 at ff_hot).

## write_cell's run ended before a slow word line fell
- Seen: `signoff sim signoff/lazywake.toml write_cell --corner ss_cold` after the retention devices
  were added: sample 35's far WWL was still at 0.46 V when the run ended at 11.5 ns, so its write
  window had no end and the rows were not measured.
- Cause: the new devices in lw_colwrite and lw_ctrl_float come before the decoder rows in the
  deck, so every later mismatch draw moved. The new sample 35 has a slow row, whose word line
  falls through VDD/2 after 11.5 ns where the others fall at about 11.27 ns.
- Fix: the runs end at 12.5 ns. write_flip then reads 0.283 ns (mean plus three sigma) against
  0.287 ns before the change, every sample writes, and a sample costs about 80 more iterations
  (1,303 against 1,221 for sample 1).

## Retention power over its budget at ff_hot
- Seen: `signoff sim signoff/lazywake.toml standby --corner tt,ff_hot` (commit 23a44bf): the
  retention window's power is 18.6 nW at tt (row retention_power, at most 20 nW) but 4,511 nW at
  ff_hot against the 4,200 nW of retention_power_hot. By block: array 834 nW, decoder 542 nW,
  column circuits 2,030 nW, control 1,105 nW.
- Cause: the periphery stays on VDD and draws 2,848 nA from it (3,760 nW), which leaves 440 nW to
  the array, 0.67 uA at 0.66 V. The array draws 1,294 nA at VVDDc 0.632 V, more than the 0.75 uA
  of the plan's model bound, and the 16 off headers add 155 nA from VDD into VVDDc. Nothing in
  the retention switches moves these: a wider head raises VVDDc towards VDDR and the array's
  current with it.
- Attempts: the one above; then the retention buffers' entry devices and the FLT gate's retention
  PMOS at minimum width (commit 6597195, same command), which cut lw_ctrl's standby current at
  ff_hot from 847.6 to 827.1 nA but left the retention power at 4,510.8 nW, since in retention the
  other device of each buffer is off. The FLT gate's PMOS went back to 1 um (see the next entry).
  The row stands in `signoff/pending` (retention_power_hot); closing it needs the periphery's
  share cut, which the architecture keeps on VDD.

## write_cell lost a sample's operating point
- Seen: `signoff sim signoff/lazywake.toml write_cell --corner ss_cold` with lw_ctrl_float's
  retention PMOS on FLT at 0.3 um (commit 6597195): in sample 48 the run with the float failed
  gmin and source stepping in its operating point and started with the written cell already
  at 1, so t_flip_ns read the whole window and write_ok was 0; the run without the float, on the
  same sample, flipped in 0.245 ns.
- Cause: the operating point's convergence, not the write: the device is off throughout the write
  and the rest of the deck is unchanged.
- Fix: the PMOS is back at 1 um, where every sample's operating point converges and writes
  (write_flip 0.283 ns, write_every_sample met, in the run of the same netlist before it).

## The checkerboard stopped at ff_hot once the retention mode landed
- Seen: in the clean-clone CI run of commit 8f1f19c the checkerboard at ff_hot stopped with
  'timestep too small' at 961.1 ns, naming the CLK input buffer's inner node (xbclk.net1), as in
  "The time step collapsed at the end of the precharge pulse". The other four corners read 512
  bits, and the run of commit 7c09a8e, without the retention mode, ran ff_hot through (48,589
  iterations).
- Cause: not found yet. What the mode changed around the clock is the RET buffer and its wire in
  lw_ctrl, the FLT gate's retention devices, the retention rail VRET (held only by the off head
  and switches while awake), and the harness's VDD, now a 0 V ammeter behind a source that follows
  the supply wave. The same run spent about 35 ms a Newton iteration on the checkerboard against
  27 ms in the run of commit 7c09a8e, which points at the same change.
- Attempts: none completed. The row stands in `signoff/pending` (lazywake:spec:checkerboard).

