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
  its source on a diode-connected NMOS; the whole run's slow-ramp trip is 0.53 to 0.73 VDD.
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
