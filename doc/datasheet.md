# lw_rf16x16: 16 x 16 register file for always-sleeping PMICs (IHP SG13G2)

lw_rf16x16 is a 256-bit register file (16 words of 16 bits) for the trim words and state of a
power-management chip. It keeps its data through sleep at full VDD, cuts its decoder and
word-line chain off in standby with a zigzag super-cut-off scheme, and reads a word in the same
cycle that releases sleep. It is built from sg13_lv MOS only and runs from a supply of 0.9 to
1.32 V at 50 MHz. Asleep it draws about 25 nA at 1.2 V and 27 C with 48 of its 256 cells
storing 1 (the standby bench's data); every stored 1 adds leakage from its precharged read
bitline, so an array of ones draws more. In retention, with RET = 1, the array is fed from a
second supply VDDR (0.54 to 0.66 V) through NMOS switches whose gates are at VDD, while the
periphery stays on VDD: the array sits on VDDR only where VDD - Vtn of those switches is above
VDDR, and at VDD = 0.9 V it settles below VDDR, near VDD - Vtn.

The macro comes with two views for the SoC: a real-number SystemVerilog model
(`rtl/lw_rf16x16_model.sv`) and a sleep-and-wake sequencer (`rtl/lw_seq.sv`) that keeps the
SLEEP contract for the chip's logic. Every figure on this page names the run that made it and
says whether it comes from transistors (schematic or extracted layout) or from the model.

## Symbol and pins

```
              +----------------------+
   CLK   ---->|                      |
   A[3:0] --->|                      |
   WE    ---->|     lw_rf16x16       |----> Q[15:0]
   EN    ---->|     16 x 16          |
   D[15:0] -->|                      |
   SLEEP ---->|                      |
   RET   ---->|                      |
              +----------+-----------+
               VDD  VDDR |  VSS
```

| pin | direction | function |
|---|---|---|
| CLK | input | clock, 50 MHz, 50 % duty; an access starts at its rising edge |
| A[3:0] | input | word address, registered at CLK rising |
| WE | input | 1 = write, 0 = read, registered at CLK rising |
| EN | input | 1 = access in this cycle, 0 = idle cycle |
| D[15:0] | input | write data, registered at CLK rising |
| SLEEP | input | 1 = standby: data held, decoder cut off, accesses ignored |
| RET | input | 1 = retention (only while SLEEP = 1): the array leaves VDD for VDDR, or for about VDD - Vtn where that is lower (VDD = 0.9 V) |
| Q[15:0] | output | read data; holds the last word read, through sleep too; never floats |
| VDD, VSS | supply | main supply, 0.9 to 1.32 V |
| VDDR | supply | retention supply, 0.54 to 0.66 V, from an always-on rail; it may be up while VDD is off |

D = 1 stores a 1, and a read of that bit gives Q = 1. Q is undefined from power-up until the
first read.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 0.9 | 1.2 | 1.32 | V |
| VDDR | 0.54 | 0.6 | 0.66 | V |
| junction temperature | -40 | 27 | 125 | C |
| CLK frequency (fixed) | | 50 | | MHz |
| CLK duty cycle | | 50 | | % |
| input edge (10 to 90 %) at the pins, as characterised | | about 0.1 | | ns |
| load on each Q | | 20 | | fF |

The characterisation drives every input through a kit `sg13g2_buf_2` on its own supply at VDD, from 100 ps edges,
and loads each Q with 20 fF.

## Modes

| mode | SLEEP | what the macro does | current |
|---|---|---|---|
| active | 0 | one read or write a cycle when EN = 1; an idle cycle when EN = 0 | 86.7 uW at tt in alternating reads and writes (CI run of commit 8f1f19c) |
| standby | 1 | data held at full VDD; decoder and word-line chain cut off; the read bitlines held precharged; Q holds | 25.4 nA at tt with 48 of the 256 cells storing 1 (the same run); each stored 1 adds leakage from its precharged RBL |
| retention | 1, RET = 1 | as standby, with every column's array supply fed from VDDR through its retention switch (below VDDR at VDD = 0.9 V); the VDD headers off | 18.6 nW at tt, both supplies, with the same data (the same run); more with more stored ones |
| wake | falls | the decoder's virtual rails recover; a read issued at that CLK edge completes in the same cycle | |

CLK may run or stop in standby: the macro gates its own clock with SLEEP. With CLK running at
50 MHz in standby the current at tt rises by 0.94 nA (the standby bench of the run in the
electrical table).

## The SLEEP contract

The macro gates its clock with SLEEP (the internal clock is CLK and not SLEEP), so SLEEP must
only move where it cannot cut a clock pulse short:

1. SLEEP rises only while CLK is low, in a cycle that was issued with EN = 0 (no access under
   way). The usual entry is one idle cycle, then SLEEP rising at the next CLK falling edge.
2. SLEEP falls only while CLK is low, or within 0.5 ns after the CLK rising edge that issues the
   first access after sleep (the wake-up case). Never later in the high phase.
3. Input setup and hold count from the later of CLK rising and SLEEP falling.

An access or a SLEEP edge that breaks the contract can half-capture the input registers, so
the model drives Q to X for it and makes unknown every word that the break can write (see
"Model"). The sequencer `lw_seq` keeps the contract by construction: it
drops SLEEP at the CLK falling edge that presents the held access, and raises it at a falling
edge after an idle cycle.

RET follows SLEEP. It rises only while SLEEP = 1 and CLK is low, at least one cycle after SLEEP
rose, and it falls while CLK is low, no later than the CLK falling edge at which SLEEP falls. The
array is back on VDD within t_ret_exit of RET falling, inside the low phase, so a wake from
retention issues its access at the next rising edge as from standby. The retention switches
and the head that feeds them are NMOS with their gates at VDD, so the array's supply rises no
higher than about VDD - Vtn of those switches: it sits on VDDR only where VDD - Vtn is above
VDDR. At VDD = 0.9 V it settles below VDDR, near VDD - Vtn. The retention bench holds the
array's supply at VDDR to judge the data and the exit, a level that the array does not reach at
VDD = 0.9 V, and the standby deck's retention window runs at tt and ff_hot only, so how long the
array takes to settle at 0.9 V is not characterised. Retention saves power only once it has
settled. The sequencer drops RET with SLEEP at the edge that presents a request.

## Timing diagrams

Read of word 5 (the word line lives in the high phase; Q follows the sense while its latch is
open, so Q can move between CLK rising and t_access in every read, also when the new word
equals the old one):

```
CLK      ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________________/‾‾‾‾‾‾‾‾‾
A,WE,EN  XXX| A=5, WE=0, EN=1   |XX next inputs XXXXXXXXXXXXX
            |<- setup, hold ->|   (inputs change at CLK falling)
Q        ===old word===XXXXXXXXXX=====word 5 =====================
                      |<-t_ctrl  |<- t_access
                      latch opens: Q may move, valid after t_access
```

Write of word 9 (Q does not move in a write):

```
CLK      ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________________/‾‾‾‾‾‾‾‾‾
A,WE,EN  XXX| A=9, WE=1, EN=1   |XXXXXXXXXXXXXXXXXXXXXXXXXXX
D        XXX| data              |XXXXXXXXXXXXXXXXXXXXXXXXXXX
Q        ====================== unchanged =======================
```

Sleep entry (one idle cycle, then SLEEP rising with CLK low):

```
CLK      ____/‾‾‾‾‾‾‾‾‾\_________/‾‾‾‾‾‾‾‾‾\_________  (may stop or run)
EN       ‾‾‾‾\____________________________________________
SLEEP    _______________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
              idle cycle issued ^ rises at CLK falling
Q        ====================== holds =======================
```

Wake read (SLEEP falls in the low phase, or at most 0.5 ns after the rising edge that issues
the read; the read completes in that cycle):

```
CLK      _______________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______
SLEEP    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________ (or up to 0.5 ns after CLK rising)
A,WE,EN  XXXXXXXXXXXXXX| A, WE=0, EN=1    |XXXXXXXXXXXXX
Q        ===old word==================XXXX=====new word=====
                                |<- t_wake  ->|
```

## Timing parameters

| parameter | symbol | value | condition and source |
|---|---|---|---|
| read access, CLK rising to Q valid, farthest word, every bit changing | t_access | 5.37 ns max | ss_cold, transistors with the decoder, switches and array extracted (read_access, CI run of commit 7c09a8e) |
| read access at typical | t_access | 1.92 ns | tt, transistors (model_access in the same run) |
| wake read, later of CLK rising and SLEEP falling to Q valid | t_wake | 5.77 ns max | ss_cold, transistors, rails starting at the worst sleep bound |
| Q starts to move after CLK rising (latch opens) | t_ctrl | 1.04 ns min | ff_hot, model_access's block run (CLK to WLEN) in the CI run of commit 7c09a8e |
| Q valid window | | t_access to the next read's CLK rising + t_ctrl | Q holds through writes, idle cycles and sleep |
| input setup to CLK rising | t_su | 10 ns as characterised | every bench changes A, WE, EN, D at CLK falling |
| input hold after CLK rising | t_h | 10 ns as characterised | the same |
| SLEEP falling after the CLK rising edge that wakes | | 0.5 ns max | the SLEEP contract, run at tt, ss_cold and ff_hot (wake_edges) |

The input registers' own setup and hold were not searched: the macro is characterised with
inputs that change at CLK falling, which is what `lw_seq` drives. A controller that changes them
closer to CLK rising must be characterised first.

Access time is taken from CLK rising (50 %) to the last 50 % crossing of any Q bit before the
next CLK rising edge, on the farthest word, with every bit changing (Q preset by a read of the
inverse word), and Q checked steady at the end of the cycle.

## Electrical characteristics

The full table of every row of the specification at every corner where it was run is in
[electrical.md](electrical.md), written by `doc/electrical.py` from the values of the sign-off
run named in its first line. Its `from` column says what made each figure: transistors with the
decoder, sleep switches and array extracted (every macro bench), the schematic of one cell or one
column (the mismatch benches), the model, or the RTL and the OpenROAD flow. Rows with mismatch
give mean - 3 sigma and mean + 3 sigma of 100 fixed-seed samples.

The sense inverter's trip on RBL is read off a slow ramp of one column's RBL (under 1 mV/ns,
inside the checkerboard's transient, not a DC sweep), in the clean-clone CI run of commit
7c09a8e:

| corner | trip | of VDD |
|---|---|---|
| tt | 0.826 V | 0.69 |
| ss_cold | 0.483 V | 0.54 |
| ff_hot | 0.971 V | 0.74 |
| sf_cold | 0.588 V | 0.65 |
| fs_hot | 0.585 V | 0.65 |

Corners:

| corner | process | VDD | temperature | resistors, capacitors |
|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | typical |
| ss_cold | slow | 0.9 V | -40 C | worst case |
| ff_hot | fast | 1.32 V | 125 C | best case |
| sf_cold | slow NMOS, fast PMOS | 0.9 V | -40 C | typical |
| fs_hot | fast NMOS, slow PMOS | 0.9 V | 125 C | typical |

## Curves

Read access and wake of the model over VDD at each process corner and temperature, with the
transistor figures on top (`make model-sweep`, 60 block runs of `model_access` on 2026-12-24;
the tables are in [sweeps/access.md](sweeps/access.md)). The slowest point of the sweep is the
ss_cold corner itself, 5.23 ns for the model.

![model read access and wake](img/model_access.png)

Standby current of the model over temperature, each process at its corner's supply, with the
transistor figures of the standby bench on top ([sweeps/standby.md](sweeps/standby.md)). The
model sums each block's leakage asleep; it reads 10 % above the transistors at tt and 5 % above
them at ff_hot.

![model standby current](img/model_standby.png)

Hold butterflies of the bit cell at 0.9 V under mismatch, 100 fixed-seed samples each, worst
sample in colour (the hold_snm runs of the clean-clone CI run of commit 2522e85):

![hold butterflies at ss_cold](img/butterflies_ss_cold.png)
![hold butterflies at fs_hot](img/butterflies_fs_hot.png)

The drawn decoder (the 16 row cells and the replica row, with the address gates, predecoders
and enable drivers) and the sleep switches (the 224 um header and the 60 um footer), from
`make layout-img`:

![decoder layout](img/lw_decoder.png)
![sleep switch layout](img/lw_sleep.png)

The drawn array (16 x 16 nine-transistor cells with their word-line and bit-line wires) and one
bit cell, from the same target:

![array layout](img/lw_array.png)
![bit cell layout](img/lw_cell9t.png)

## Model

`rtl/lw_rf16x16_model.sv` has the macro's ports, with RET and VDDR (a real-valued input, in
volts), and reads like its equations:

    t_access = t_ctrl + t_dec + C_rbl (VDD - V_trip) / I_read + t_sense + t_out
    t_wake   = t_access + t_rail
    I_standby, from VDD = 256 I_cell + I_periphery
    I_periphery = 16 (I_colread + I_colwrite) + I_ctrl + I_decoder
    I_retention, from VDD  = I_periphery + 16 I_header,ret + 256 I_bulk,ret
    I_retention, from VDDR = 256 I_cell,ret - 16 I_header,ret
    P_retention = VDD I_retention,VDD + VDDR I_retention,VDDR
    E_idle   = C_idle VDD^2
    E_read   = E_idle + (C_read + ones x (C_rbl + C_Q)) VDD^2

Each term comes from a short block simulation at the same corner (`benches/model_access.py`):
CLK to WLEN and WLEN to the far RWL from lw_ctrl, lw_sleep and lw_decoder with the word lines,
RBLs and PCHB loaded as in the macro; the sense trip and the read stack's current against RBL
from a DC sweep of one column; C_rbl from the charge of an RBL ramp; the sense and output delays
from a read of that column; the standby terms from each block's leakage asleep; t_rail from the
same front-end run woken from the worst sleep bound: the lateness of CLK to the far RWL at the
wake edge. At ss_cold that is 0.39 ns, and nearly all of it lies in lw_ctrl (CLK to WLEN 2.68
against 2.29 ns awake): the rails are back about 1 ns before WLEN rises, and WLEN to the far RWL
is 0.657 against 0.661 ns. C_idle is half the charge of two idle cycles at a fixed address in
the front-end run, and C_read the charge of a read and the cycle after it (which holds the Q
latch's closing and the address's return) less that of the two idle cycles. No fit constant is
taken. The defaults of the model's parameters are the tt figures; the bench passes each
corner's own.

The retention terms come from two more block runs at the same corner. An operating point holds
one cell with its VVDD at VDDR and its PMOS bulks and precharged RBL on VDD, storing each value
(I_cell,ret from VDDR and I_bulk,ret from VDD, which includes the read port's leakage into RBL),
and one column write block with RET high and FLT forced, VVDDc and VRET held at VDDR
(I_header,ret, what its off header and cut clamp feed into them from VDD). t_ret_exit is a
transient of one column from the retention operating point to VVDDc and every stored 1's high
node within 5 % of VDD after RET falls. It holds lw_ctrl's RET buffers, float gate and retention
head, the column's write block with its 16 extracted cells, and the other 15 columns' header,
clamp and switch as loads on FLT, RETI, RETN and VRET. The periphery keeps its standby leakage.

Retention from the model (`signoff sim signoff/lazywake.toml model_access --corner C`, with
`MODEL_ACCESS_BLOCKS_ONLY=1` at ff_hot and ss_cold). The model's cell sits at VDDR at every
corner, so at ss_cold it stands for a level that the array does not reach at VDD = 0.9 V:

| corner | VDD / VDDR (V) | t_ret_exit (ns) | from VDD (nA) | from VDDR (nA) | power (nW) | budget (nW) |
|---|---|---|---|---|---|---|
| tt | 1.2 / 0.6 | 0.786 | 16.20 | 2.77 | 21.1 | 20 |
| ss_cold | 0.9 / 0.54 | 1.779 | 0.515 | 0.0135 | 0.471 | |
| ff_hot | 1.32 / 0.66 | 0.601 | 3177 | 1174 | 4968 | 4200 |

The model's retention power is above its budget at tt and at ff_hot, and the periphery takes most
of it. At tt the periphery draws 17.5 nW, the cells 1.9 nW from VDDR, their read ports 1.4 nW
from the precharged RBLs and the off headers 0.25 nW net. At ff_hot the same shares are 3.48,
0.88, 0.51 and 0.10 uW, the headers feeding 152 nA from VDD into VDDR. The model's standby reads
14 % above the standby bench at tt, so the tt miss wants the retention bench's figure to confirm.

The model drives Q to X from the latch opening to t_access in every read, and for a read of a
word never written. A break of the SLEEP or RET contract drives Q to X and makes unknown the
words that the break can write:

| break | words made unknown |
|---|---|
| SLEEP rising with CLK high, or in a cycle issued with EN = 1 | the word of a write under way |
| SLEEP falling in the high phase after the wake window | every word |
| SLEEP or CLK unknown | every word |
| SLEEP falling while RET = 1 | none (an access with RET = 1 then makes its write's word unknown) |
| RET rising outside sleep, with CLK high, or less than one cycle (T_CLK_NS) after SLEEP rose | the word of a write under way |
| RET falling with CLK high | the word of a write under way |
| an access issued sooner than t_ret_exit after RET fell | the word it writes |
| RET unknown, or VDDR outside 0.54 to 0.66 V while RET = 1 | every word |

An unknown EN, WE or address at an issuing edge also makes every word unknown. Write energy is
not in the model.

Model against transistors, read access of the farthest word (`signoff sim signoff/lazywake.toml
model_access --corner C` at each corner on this model and bench; the transistors read the same
measurement as the read_access bench, with the two words that it writes preset). The RBL column
compares the model's term C_rbl (VDD - V_trip) / I_read with the RBL time of the same run's
column read (`rbl_error_pct`):

| corner | model (ns) | transistors (ns) | error | RBL term | model wake (ns) | model standby from VDD (nA) |
|---|---|---|---|---|---|---|
| tt | 1.863 | 1.922 | 3.1 % | -15.4 % | 2.000 | 28.65 |
| ss_cold | 5.119 | 5.372 | 4.7 % | -21.3 % | 5.515 | 0.73 |
| ff_hot | 1.556 | 1.583 | 1.7 % | -7.2 % | 1.647 | 5430 |
| sf_cold | 3.900 | 4.070 | 4.2 % | -23.0 % | 4.142 | 2.62 |
| fs_hot | 3.554 | 3.672 | 3.2 % | -14.7 % | 3.843 | 1184 |

The model is optimistic: it reads 1.7 to 4.7 % early at every corner. About half of that lies in
its RBL term, which is 7 to 23 % short of the column's own read (0.430 against 0.547 ns at
ss_cold, 0.116 of the 0.253 ns the model is early there). A timing path that uses the model
should keep that margin. In the clean-clone CI run of commit 7c09a8e the model's wake at ss_cold
was 4.4 % fast against the wake bench's 5.77 ns on transistors, and its standby at tt and ff_hot
14 % and 6 % above the standby bench (25.12 and 5110 nA).

## Sequencer

`lw_seq` stands between the PMIC's register port and the macro. Its outputs to the macro are
registered on CLK falling, which gives the macro half a cycle of setup and of hold.

| side | port | direction | meaning |
|---|---|---|---|
| system | clk | input | the macro's CLK |
| system | rst_n | input | synchronous reset, sampled at CLK falling and low for at least two falling edges: puts the macro to sleep through an idle cycle and ends retention |
| system | sleep_req | input | the PMIC wants standby |
| system | ret_req | input | the PMIC wants retention (the array fed from VDDR) while the macro sleeps |
| system | req_valid, req_we, req_addr[3:0], req_wdata[15:0] | input | one access a cycle, held while req_ready = 0 |
| system | req_ready | output | 1 except in reset, also while the macro sleeps |
| system | rsp_valid, rsp_rdata[15:0] | output | read data, one cycle after the issuing edge; rsp_rdata holds between responses |
| macro | SLEEP, RET, EN, WE, A[3:0], D[15:0] | output | driven from CLK falling |
| macro | Q[15:0] | input | captured at the CLK rising edge after the issuing one |

A request while the macro sleeps drops SLEEP at the next CLK falling edge, which also presents
the access; the next rising edge accepts and issues it, as when awake, so a read that wakes the
macro costs no extra cycle. Sleep entry needs sleep_req with no request at a falling edge: one
idle cycle is issued, and SLEEP rises at the falling edge after it. Only a request wakes the
macro; dropping sleep_req alone leaves it asleep.

RET rises at a falling edge where ret_req is 1, no request is present and SLEEP was already 1,
so at least one cycle after SLEEP rose. It falls at the falling edge where ret_req is 0, or at
the edge that presents a request, together with SLEEP. The array is then back at VDD within
t_ret_exit, inside the low phase before the rising edge that issues the access, and a read that
wakes the macro from retention costs no extra cycle either. A reset ends retention at its first
falling edge and leaves the macro in standby.

The sequencer through the kit's OpenROAD flow (`benches/sequencer_flow.sh`, slow 1.08 V 125 C
and fast 1.32 V -40 C Liberty, 5 % derate, routed): worst setup slack 1.138 ns and worst hold
slack 0.181 ns, no routing violation (`signoff sim signoff/lazywake.toml sequencer_flow` on this
RTL). Synthesis gave 138 cells, 43 of them registers, in a core of 9,765 um2. The
kit has no standard-cell Liberty below 1.08 V, so the sequencer is not timed at 0.9 V.

Its bench (`signoff sim signoff/lazywake.toml sequencer`) ran 8,000 cycles with 329 wakes (170
of them issuing a read at the wake edge), 163 retention entries (125 left by a request, 61 of
those with a read at the wake edge, and 35 by ret_req falling), 1,646 reads and 8 resets in
mid-run (after a read, after a write, in standby and in retention, two each), with no failure.
No output was unknown after reset, and the model reported no contract break after the
power-up reset.

## Changes from the reference architecture

The macro carries "A 100MHz to 1GHz, 0.35V to 1.5V Supply 256 x 64 SRAM Block using Symmetrized
9T SRAM Cell with Controlled Read" (VLSI Design 2008) to this process, with these changes:

- The body-bias symmetrizing loop is left out: it needs an isolated p-well for the cell NMOS.
- The replica-bitline frequency scaling is left out: a PMIC runs at a fixed clock.
- Every device is sg13_lv MOS: the design keeps a single threshold.
- The NMOS sleep device gates the NAND stacks themselves, since every decoder stage whose sleep
  output is 1 is a NAND here.
- The merged PMOS header is a long-channel device (224 um at L 0.35 um), because at minimum
  length no width met both the 80 % leakage cut and the 2.5 % delay loss.
- The sense inverter's NMOS sits on a diode-connected NMOS, so the trip stays above VDD/2 at
  every corner (a plain skewed inverter stayed at 0.50 VDD at ss_cold). The trip of each corner
  is in the sense-trip table above.

## What is not characterised

- Input capacitance of each pin and the input registers' own setup and hold times.
- Write energy (the model gives read and idle-cycle energy only) and active power at corners
  other than tt.
- Noise: ngspice has no periodic noise analysis, and no noise figure is given.
- The column circuits and the control as drawn layout: they are schematic with estimated wire
  loads. The decoder, the sleep switches and the array (cells, word lines and bit lines) are
  drawn, and every macro bench simulates their extraction.
- Retention below 0.9 V, supply ramps other than the 1 us power-up of the standby bench, and
  ageing.
- The sequencer at 0.9 V (no Liberty there), and its gate-level simulation.
- Retention power above its budget in the model at tt (21.1 against 20 nW) and at ff_hot
  (4.97 against 4.2 uW), see "Model".
- Two crossings of the ranges where the decoder's sleep-switch rows miss (listed in
  `signoff/pending`): the delay loss on the switches is 2.54 to 2.91 % against 2.5 % at slow,
  0.9 V, 125 C and at fast silicon with 0.9 V, 125 C or 1.32 V, -40 C; the leakage cut is 35 %
  against 80 % at slow, 0.9 V, 125 C.
