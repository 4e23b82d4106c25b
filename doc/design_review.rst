Design review
=============

The plan of the macro went through two review rounds before the blocks it changed were built.
Each finding below came with a failing case that could be shown on the plan. The table gives that
case, how bad it would have been on silicon, what we changed (or why nothing was), and the bench,
row or planted fault that now shows the case is handled. A run named in the last column is the
one whose figures are quoted; "pending" means the item stands in ``signoff/pending``.

Severity: *high* is wrong data, a dead macro or a failed sign-off check; *medium* is a figure out
of its limit or a check that would pass a broken design; *low* is cost or run time.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR-1
     - WLEN ended at the next CLK rising edge, so the old WWL fell about 2 ns into the next cycle,
       after the D registers had switched WBL: writing 0x5555 to word 1 right after 0xAAAA to
       word 0 also wrote word 0, and an old RWL fought the next precharge.
     - high
     - WLEN falls at CLK falling, so every word line is low at least 7 ns before the next edge.
     - ``checkerboard`` prints ``wl_overlap_ns`` (at most -5 ns) and ``pch_rwl_overlap_ns``
       (zero) at every corner.
   * - DR-2
     - The float window was timed from WLEN, so at sf_cold the decoder delay ate most of it and
       the farthest cell with a weak access NMOS kept its old value.
     - high
     - The replica write row REPL (a 17th row cell with a word line's far-end load) starts the
       float; the float time is sized with mismatch.
     - ``write_cell`` (one cell, its column's write driver and header, REPL's far-end row),
       100 seeds at sf_cold, ss_cold and fs_hot, rows ``write_flip`` and ``write_every_sample``.
       Every sample flipped 0.09 to 0.22 ns after the far WWL, before FLT rose, so the float time
       was left as it was (doc/failures.md).
   * - DR-3
     - SLEEP falling late in the high phase gave the gated clock a runt that half-captured the
       input registers.
     - high
     - SLEEP falls only while CLK is low or within 0.5 ns of the rising edge that issues the
       first access; setup and hold count from the later of the two.
     - ``wake_edges`` (row ``wake_edges``) at tt, ss_cold and ff_hot: wakes 5 ns before and at
       the edges that issue two reads, and 0.5 ns after the edge that issues a write of a word
       unlike every stored one, then a read-back of the words a half-captured address can reach
       (DR-19); the sequencer's bench checks at the macro's pins
       that SLEEP rises and falls only with CLK low, and its planted fault (SLEEP released at the
       issuing rising edge) must fail it.
   * - DR-4
     - Q preset by writes, or a read that leaves RBL high, let the access and wake benches time
       the Q latch opening instead of the read.
     - medium
     - Q is preset by a read of the inverse word, so every bit changes in both polarities; the
       last 50 % crossing of each bit counts, and Q is checked at the end of the cycle.
     - ``read_access`` and ``wake``; the planted fault ``sleep_header_off`` must fail
       ``wake_up``.
   * - DR-5
     - RBL precharged only by clock pulses: power-up with SLEEP = 1, or sleep right after a
       discharging read, left RBL low and 16 sense inverters in crowbar (tens of uA at ff_hot).
     - high
     - PCHB is held on for the whole of SLEEP, from a delayed SLP so that the Q latch closes
       first.
     - ``standby`` prints the current and the lowest RBL after a power-up with SLEEP = 1 and
       after sleep entered right after a discharging read.
   * - DR-6
     - The checkerboard's data depended on A[0] alone, so an A[3] line stuck high or a plain
       buffer in place of the Q latch still gave 512 bits.
     - medium
     - March order in the same 64 cycles, D opposite to the expected data in reads, Q checked
       unchanged through writes.
     - ``checkerboard`` (``q_hold_errors``); the planted fault ``decoder_a3_stuck_high`` fails the
       short ``alias`` bench (DR-13).
   * - DR-7
     - A high RBL beside two discharging neighbours could lose about 0.25 VDD each by coupling,
       against 0.4 VDD of headroom to the sense trip; a lumped ground load hid it.
     - medium
     - Column tracks in the order WBL, VVDDc, RBL, WBLB (no RBL beside an RBL); ``lw_array``
       splits each RBL wire into ground and coupling capacitance.
     - ``checkerboard`` prints ``rbl_high_min_v`` beside the sense trip.
   * - DR-8
     - Sleep phases move only by leakage, so at picosecond steps a standby or wake transient ran
       for hours.
     - low
     - Sleep phases run with CLK held low and an explicit TMAX; the wake bench starts the decoder
       rails at the worst bound.
     - The README's run-time table.
   * - DR-9
     - Extraction could give the decoder less load than its schematic estimate.
     - medium
     - Each decoder net's extracted capacitance is compared with the wire load it replaces.
     - ``doc/extraction.md``: every decoder net's extracted wire capacitance against the first
       cut's estimate (none lower), and read access at ss_cold on the schematic and on the
       extraction.
   * - DR-10
     - Once a block is drawn every macro bench simulates its extraction, so a fault that patches
       only the schematic goes unseen.
     - medium
     - A fault in a drawn block patches its schematic and its layout script alike and rebuilds
       the layout.
     - ``sleep_header_off`` and ``decoder_a3_stuck_high`` patch the schematic and the layout
       script alike, with ``build = "make layout"``; the layout fault ``decoder_driver_on_vdd``
       fails LVS in ``signoff/decoder.toml``.
   * - DR-11
     - The drawn replica row (a full row cell) would not match a schematic replica of the write
       half alone, so the decoder's LVS fails.
     - high
     - The schematic replica is an instance of the row cell; its far-end load lives in
       ``lw_array`` behind a REPL port.
     - ``signoff/decoder.toml``: LVS match of the 17 drawn rows against the schematic.
   * - DR-12
     - Ports that no device uses (``lw_sleep``'s SLP) have no shape, so extraction stops.
     - high
     - SLP is dropped from ``lw_sleep`` and from ``lw_rf16x16``; every other port is labelled.
     - Extraction of both blocks in every CI run (``signoff/decoder.toml``, ``signoff/sleep.toml``
       and every macro bench).
   * - DR-13
     - The first cut alone came to about 187 CPU-minutes, over the 180 allowed with the model,
       the flow and the new benches still to come.
     - low
     - The DR-6 fault aims at a short alias bench; the function benches run on a damped
       trapezoid (xmu 0.4), 15 to 24 % fewer iterations than gear; standby sleeps with TMAX
       1 us; faults, model and flow are counted in the sum; the model bench reads the
       transistors on the read_access measurement with its two writes preset (80 ns for 120).
       The checkerboard still takes 892 to 1,038 CPU-s a corner against its 900
       (``signoff/pending``).
     - The README's run-time table with every bench and fault, and their sum: 173.7
       CPU-minutes for the whole clean-clone CI run of commit 3bb1c0a, 179.6 and 180.02 for the
       same figures in the runs of commits 9dc7087 and 5fe3e31: at the budget, listed in
       ``signoff/pending``.
   * - DR-14
     - With req_ready = 0 in sleep, a read that wakes the macro was answered before it was
       accepted and could be issued twice.
     - high
     - req_ready stays 1 in sleep; the falling edge that drops SLEEP presents the access and the
       next rising edge accepts and issues it.
     - The sequencer's self-checking bench (``sequencer``, row ``sequencer_bench``) pairs every
       response with one accepted read, across 314 wakes of which 176 issue a read at the wake
       edge.
   * - DR-15
     - The benches that stand for part of the array (``model_access``, ``read_column``,
       ``write_cell``) carried the first cut's lumped wire loads, so ``read_sense`` passed on a
       lighter RBL than the macro has.
     - medium
     - The array is drawn; ``model_access`` builds its column and front runs from the extracted
       array, and the cell and decoder benches take their loads from ``benches/array_loads.sp``.
       On the drawn RBL (Metal3, 18.9 fF) ``read_sense`` missed at 3.58 ns; RBL moved to Metal4
       (14.4 fF) and the read stack widened (M8 0.38 um, M7 and M9 0.48 um).
     - ``tests/test_array_loads.py`` holds the loads to the extraction; ``read_sense`` 2.128 ns
       at ss_cold (``signoff sim signoff/lazywake.toml read_column --corner ss_cold,ff_hot``);
       ``model_access`` on the extraction at every corner.
   * - DR-16
     - A PMOS retention switch feeds VDD from VDDR.
     - high
     - One minimum NMOS a column from the retention rail VRET to VVDDc, gate RETI buffered on VDD
       in lw_ctrl; VRET comes from VDDR through two minimum NMOS in series shared by the columns,
       because 16 switches straight on VDDR drew 24.7 nA with VDD off at ff_hot. No p+ diffusion
       sits at VDDR or VRET.
     - ``retention_supplies``: 0.59 nA from VDDR at 0.66 V with VDD off at ff_hot, 0.9 pA at tt
       (``signoff sim signoff/lazywake.toml supply_states --corner tt,ff_hot``, operating points
       with VDD swept up and back down).
   * - DR-17
     - The retention exit rule broke the sequencer's wake.
     - high
     - RET falls while CLK is low, no later than the falling edge at which SLEEP falls, and the
       array is back on VDD within t_ret_exit inside the low phase. The sequencer drops RET with
       SLEEP at the edge that presents a request, and the model reports any other order as a
       break.
     - ``retention_exit`` and ``retention_wake`` (``signoff sim signoff/lazywake.toml retention
       --corner ss_cold``: 1.604 ns and 5.375 ns at ss_cold); the sequencer's bench draws
       retention requests and checks RET at the macro's pins (``sequencer_bench``).
   * - DR-18
     - The retention budgets did not close, and a signed sum of the two supplies' currents hid
       a current.
     - medium
     - The standby deck's retention window prints VDD's current, VDDR's current, the power and
       each block's power, the power that VRET and each VVDDc carry moved from block to block.
     - ``retention_power``: 18.6 nW at tt (14.1 nA from VDD, 2.73 nA from VDDR);
       ``retention_power_hot``: 4,511 nW at ff_hot against 4,200, pending
       (``signoff sim signoff/lazywake.toml standby --corner tt,ff_hot``, commit bcaf5cb).
   * - DR-19
     - The drawn array, its replica row and the retention benches had no run time in a run at
       its budget.
     - low
     - Measured before landing: the extracted array cost 1.5 times a Newton iteration, so the
       macro benches simulate it with its couplings to the cells' inner nodes split to VSS
       (doc/extraction.md); ``wake_edges`` reads back two words in place of 24 (310 ns for 760).
       Retention is a second window of the standby deck, and its exit, wake read and read-back
       share one short deck; that deck was not measured before it landed.
     - The README's run-time table, in CPU seconds and iterations: 195.0 CPU-minutes for the
       clean-clone CI run of commit 7c09a8e (the drawn array), 319.5 for that of commit 8f1f19c
       (the retention mode, whose deck takes 25,022 to 28,532 iterations a corner); open in
       ``signoff/pending`` (ci_run_time).
   * - DR-20
     - Documents named no stored data for standby and retention, and put the array on VDDR at
       VDD 0.9 V, where NMOS switches leave it near VDD - Vtn.
     - low
     - The documents state both.
     - Clean-clone CI run of commit 401b2b1.
