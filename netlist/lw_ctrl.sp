* lw_ctrl: control block of lazywake-regfile (sg13_lv MOS only, on VDD but the retention head).
* input register: static transmission-gate master-slave, taking D at CKI rising; Q and its
* complement QB (the slave storage node). Static through sleep, where CKI = 0.
.subckt lw_ctrl_ff D CKI CKN Q QB VDD VSS wmp=0.5u wmn=0.3u ws=0.4u wop=1u won=0.5u
* master pass gate, open while CKI low: min L, W for a 0.3 ns setup at ss_cold
XMTn M CKN D VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMTp M CKI D VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* master inverter: drives the slave pass gate and its own feedback
XMIp MB M VDD VDD sg13_lv_pmos w={wmp} l=0.13u as={wmp*0.29e-6} ad={wmp*0.29e-6} ps={2*wmp+0.58e-6} pd={2*wmp+0.58e-6}
XMIn MB M VSS VSS sg13_lv_nmos w={wmn} l=0.13u as={wmn*0.29e-6} ad={wmn*0.29e-6} ps={2*wmn+0.58e-6} pd={2*wmn+0.58e-6}
* master feedback, on while CKI high: minimum size, static hold
XMFp1 MF1 MB VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMFp2 M CKN MF1 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMFn2 M CKI MF2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMFn1 MF2 MB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
* slave pass gate, open while CKI high
XMSn QB CKI MB VSS sg13_lv_nmos w={ws} l=0.13u as={ws*0.29e-6} ad={ws*0.29e-6} ps={2*ws+0.58e-6} pd={2*ws+0.58e-6}
XMSp QB CKN MB VDD sg13_lv_pmos w={ws} l=0.13u as={ws*0.29e-6} ad={ws*0.29e-6} ps={2*ws+0.58e-6} pd={2*ws+0.58e-6}
* slave inverter is the output: W for its decoder or enable gates within the 0.8 ns budget
XMOp Q QB VDD VDD sg13_lv_pmos w={wop} l=0.13u as={wop*0.29e-6} ad={wop*0.29e-6} ps={2*wop+0.58e-6} pd={2*wop+0.58e-6}
XMOn Q QB VSS VSS sg13_lv_nmos w={won} l=0.13u as={won*0.29e-6} ad={won*0.29e-6} ps={2*won+0.58e-6} pd={2*won+0.58e-6}
* slave feedback, on while CKI low: holds through sleep
XMGp1 SG1 Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMGp2 QB CKI SG1 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMGn2 QB CKN SG2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMGn1 SG2 Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
.ends lw_ctrl_ff

* float window: FLT = REPLb and not REPLb delayed and WREN, or retention (RETN = 0); a chain of
* 7 long-L inverters sets the float time (about 1.5 ns at sf_cold). Change L (or the count, kept
* odd) to move it.
.subckt lw_ctrl_float REPL WREN RETN FLT VDD VSS
XMRIp repln REPL VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ REPL input: P/N 1 trips at 0.46 to 0.49 VDD over the corners (VDD/2)
XMRIn repln REPL VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMRBp replb repln VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u  $ clean REPL for the window gate and chain
XMRBn replb repln VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
* In write_cell every mismatch sample flips 0.09 to 0.22 ns after the far WWL, before FLT rises
* (0.41 to 0.72 ns), so the float time serves only a cell that cannot flip at full VDD.
XMFD1p rpd1 replb VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ float-time delay stage: long L
XMFD1n rpd1 replb VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMFD2p rpd2 rpd1 VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMFD2n rpd2 rpd1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMFD3p rpd3 rpd2 VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMFD3n rpd3 rpd2 VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMFD4p rpd4 rpd3 VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMFD4n rpd4 rpd3 VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMFD5p rpd5 rpd4 VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMFD5n rpd5 rpd4 VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMFD6p rpd6 rpd5 VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMFD6n rpd6 rpd5 VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMFD7p repldn rpd6 VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMFD7n repldn rpd6 VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMFNpa fltn replb VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u  $ window gate, gated by WREN: 0 in reads and sleep
XMFNpb fltn repldn VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMFNpc fltn WREN VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMFNna fltn replb mfn_x1 VSS sg13_lv_nmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u
XMFNnb mfn_x1 repldn mfn_x2 VSS sg13_lv_nmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u
XMFNnc mfn_x2 WREN VSS VSS sg13_lv_nmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u
XMFOpa FLT fltn VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ FLT = NAND(fltn, RETN): 16 header gates (22 fF by gate charge at tt) + 20 fF wire
XMFOpb FLT RETN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ retention entry only, not timing
XMFOna FLT fltn mfo_x VSS sg13_lv_nmos w=4u l=0.13u as=1.16p ad=0.58p ps=8.58u pd=4.29u  $ two in series at twice the width: the float ends as fast as before
XMFOnb mfo_x RETN VSS VSS sg13_lv_nmos w=4u l=0.13u as=0.58p ad=1.16p ps=4.29u pd=8.58u
.ends lw_ctrl_float

* Clock gate CKI = CLK and not SLEEP; input registers for A[3:0], WE, EN (rising CKI, static,
* hold through sleep); RDEN/WREN forced 0 in sleep; self-timed precharge pulse PCHB (held low
* in sleep from a delayed SLP); WLEN from the pulse's trailing edge as seen after the PCHB driver;
* QLE (read cycles, WLEN rising to next CLK rising, closed from CKN before PCHB falls);
* write clock CKW = CKI in write cycles only, for the 16 column D registers;
* float window FLT from REPL on writes, forced high in retention; SLP/SLPB and RETI/RETN buffers;
* the retention head from VDDR to the columns' retention rail VRET.
* Sizes: L 0.13 um unless a delay needs a long channel; junction areas from a 0.29 um diffusion.
.subckt lw_ctrl CLK A0 A1 A2 A3 WE EN SLEEP RET REPL AQ0 AQ1 AQ2 AQ3 CKW PCHB WLEN RDEN WREN FLT QLE
+ SLP SLPB RETI RETN VRET VDDR VDD VSS
* ---- sleep buffers. SLPB first, one stage from SLEEP, so that CKI follows a wake in two stages
XMSBp SLPB SLEEP VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ SLPB: footer gate (10 fF) and four internal gates
XMSBn SLPB SLEEP VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMSLp SLP SLPB VDD VDD sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u  $ SLP: decoder gating and header gate (about 35 fF)
XMSLn SLP SLPB VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
* ---- retention buffers, on VDD: with VDD absent both are at 0, so the switches are off
XMRNp RETN RET VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ RETN: 16 clamp gates, the FLT gate and the RETI driver (about 15 fF)
XMRNn RETN RET VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u  $ entry only: minimum, it leaks in standby
XMRIp RETI RETN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ entry only: minimum, it leaks in standby
XMRIn RETI RETN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ RETI: 16 switch gates + 20 fF wire, off at the exit
* ---- retention head: two minimum NMOS in series from VDDR, shared by the 16 column switches. With
*      VDD absent VRET then settles a few mV up and the column switches carry what the stack lets
*      through: 0.59 nA from VDDR at ff_hot, against 1.5 nA for one device and 25 nA for 16
*      column switches on VDDR alone. In retention it feeds the array, 1.14 uA at ff_hot, with
*      VVDDc 28 mV below VDDR: a wider head would raise VVDDc and the array's leakage with it.
XMRH1 VDDR RETI mrh_x VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.03p ps=0.9u pd=0.5u
XMRH2 mrh_x RETI VRET VSS sg13_lv_nmos w=0.15u l=0.13u as=0.03p ad=0.05p ps=0.5u pd=0.9u
* ---- clock gate: CKN = not (CLK and SLPB), CKI = not CKN
*      CLK takes the NMOS next to CKN and SLPB the one next to VSS. In sleep with CLK running, the
*      node between them then sits between two off devices and CLK only couples into it. With CLK
*      next to VSS that node was pulled to -0.23 V at each falling edge (tt), and the SLPB device
*      above it conducted from CKN, that is from VDD.
XMCGpa CKN CLK VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u  $ CKN drives the CKI driver and 6 flops' clock gates (about 20 fF)
XMCGpb CKN SLPB VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u
XMCGna CKN CLK mcg_x VSS sg13_lv_nmos w=2.4u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u
XMCGnb mcg_x SLPB VSS VSS sg13_lv_nmos w=2.4u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u
XMCKp CKI CKN VDD VDD sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u  $ CKI: 6 registers, pulse, WLEN and the write clock gate (about 25 fF); kept at 6 um, see below
XMCKn CKI CKN VSS VSS sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
*      At 2.4 um the macro benches stopped with a time step too small at 6 to 7 ns into their start
*      from 0 V at ss_cold once the decoder was extracted; at 6 um they run.
* ---- write clock gate: CKW = CKI and (WE and EN), the enable held by a latch that is open while
*      CKI is low. A read or idle cycle then leaves the column D registers alone, so WBL and WBLB
*      move only in writes and fall only when WREN parks them.
XMWNpa wenb WE VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ write request NAND: 10 ns of setup, minimum
XMWNpb wenb EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMWNna wenb WE mwn_x VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMWNnb mwn_x EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMWTn wl CKN wenb VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ enable latch pass gate, open while CKI low
XMWTp wl CKI wenb VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMWIp wq wl VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMWIn wq wl VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMWFp1 mwf1 wq VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u  $ latch feedback, on while CKI high: minimum
XMWFp2 wl CKN mwf1 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMWFn2 wl CKI mwf2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMWFn1 mwf2 wq VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMWGpa ckwn CKI VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u  $ ckwn = not (CKI and wq): drives the CKW driver
XMWGpb ckwn wq VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMWGna ckwn CKI mwg_x VSS sg13_lv_nmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u
XMWGnb mwg_x wq VSS VSS sg13_lv_nmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u
XMKWp CKW ckwn VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.160p ad=1.160p ps=8.58u pd=8.58u  $ CKW: 16 column registers (32 fF) + 20 fF wire
XMKWn CKW ckwn VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.580p ad=0.580p ps=4.58u pd=4.58u
* ---- input registers
XFa0 A0 CKI CKN AQ0 s_a0 VDD VSS lw_ctrl_ff
XFa1 A1 CKI CKN AQ1 s_a1 VDD VSS lw_ctrl_ff
XFa2 A2 CKI CKN AQ2 s_a2 VDD VSS lw_ctrl_ff
XFa3 A3 CKI CKN AQ3 s_a3 VDD VSS lw_ctrl_ff
* WE and EN feed the enable gates, whose timing sets WLEN: wider master, slave and output
XFwe WE CKI CKN weq web VDD VSS lw_ctrl_ff wmp=0.8u wmn=0.5u ws=0.6u wop=1.4u won=1u
XFen EN CKI CKN enq enb VDD VSS lw_ctrl_ff wmp=0.8u wmn=0.5u ws=0.6u wop=1.4u won=1u
* ---- enables: RDEN = ENq and not WEq, WREN = ENq and WEq, both 0 while SLPB = 0
XMRDpa rdn web VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u  $ small: drives one inverter
XMRDpb rdn enq VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
XMRDpc rdn SLPB VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
XMRDna rdn web mrd_x1 VSS sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMRDnb mrd_x1 enq mrd_x2 VSS sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMRDnc mrd_x2 SLPB VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMREp RDEN rdn VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u  $ RDEN: a few decoder gates (about 10 fF) and the QLE gate
XMREn RDEN rdn VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
XMWRpa wrn weq VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u  $ drives the WREN driver; late input (WE) next to the output
XMWRpb wrn enq VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u
XMWRpc wrn SLPB VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u
XMWRna wrn weq mwr_x1 VSS sg13_lv_nmos w=2.8u l=0.13u as=0.812p ad=0.812p ps=6.18u pd=6.18u
XMWRnb mwr_x1 enq mwr_x2 VSS sg13_lv_nmos w=2.8u l=0.13u as=0.812p ad=0.812p ps=6.18u pd=6.18u
XMWRnc mwr_x2 SLPB VSS VSS sg13_lv_nmos w=2.8u l=0.13u as=0.812p ad=0.812p ps=6.18u pd=6.18u
XMWEp WREN wrn VDD VDD sg13_lv_pmos w=7u l=0.13u as=2.03p ad=2.03p ps=14.58u pd=14.58u  $ WREN: 16 column WRW inputs (32 fF) + 20 fF wire + internal
XMWEn WREN wrn VSS VSS sg13_lv_nmos w=3.5u l=0.13u as=1.015p ad=1.015p ps=7.58u pd=7.58u
* ---- precharge pulse: pulse_n = not (CKI and not CKI delayed); chain of 5 long-L inverters
*      sets the width (about 0.8 ns at ss_cold). Change L (or the stage count, kept odd) to move it.
XMPD1p ckc1 CKI VDD VDD sg13_lv_pmos w=0.3u l=0.53u as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ pulse delay stage: long L sets the delay with few devices
XMPD1n ckc1 CKI VSS VSS sg13_lv_nmos w=0.15u l=0.53u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMPD2p ckc2 ckc1 VDD VDD sg13_lv_pmos w=0.3u l=0.53u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMPD2n ckc2 ckc1 VSS VSS sg13_lv_nmos w=0.15u l=0.53u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMPD3p ckc3 ckc2 VDD VDD sg13_lv_pmos w=0.3u l=0.53u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMPD3n ckc3 ckc2 VSS VSS sg13_lv_nmos w=0.15u l=0.53u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMPD4p ckc4 ckc3 VDD VDD sg13_lv_pmos w=0.3u l=0.53u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMPD4n ckc4 ckc3 VSS VSS sg13_lv_nmos w=0.15u l=0.53u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMPD5p ckdn ckc4 VDD VDD sg13_lv_pmos w=0.3u l=0.53u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMPD5n ckdn ckc4 VSS VSS sg13_lv_nmos w=0.15u l=0.53u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMPDDp ckd ckdn VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ ckd = CKI delayed: arms WLEN and the QLE hold after the pulse
XMPDDn ckd ckdn VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMPNpa pulse_n CKI VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ pulse_n low for the pulse; the narrow NMOS and pch's PMOS hold the precharge back until QLE has closed
XMPNpb pulse_n ckdn VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMPNna pulse_n CKI mpn_x VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMPNnb mpn_x ckdn VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* ---- sleep hold of the precharge: holdb = SLP delayed and inverted. It falls about 1 ns after SLP
*      rises, so QLE closes first; at wake it rises about 1 ns after SLP falls, after the pulse has
*      started, so PCHB has no glitch between the hold and the wake pulse. Static from power-up.
XMSD1p sld1 SLP VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ sleep-hold delay stage: long L
XMSD1n sld1 SLP VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMSD2p sld2 sld1 VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMSD2n sld2 sld1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMHBp holdb sld2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ last stage at minimum L: a clean edge into the precharge gate
XMHBn holdb sld2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMPCpa pch pulse_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ pch = 1 precharges; drives the PCHB driver
XMPCpb pch holdb VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMPCna pch pulse_n mpc_x VSS sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMPCnb mpc_x holdb VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMPBp PCHB pch VDD VDD sg13_lv_pmos w=4.5u l=0.13u as=1.305p ad=1.305p ps=9.58u pd=9.58u  $ PCHB: 16 precharge gates (23 fF by gate charge at tt) + 20 fF wire; wide PMOS: a sharp end of precharge before WLEN
XMPBn PCHB pch VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
* ---- WLEN = CKI and ckd and PCHB: rises only once PCHB is back high after its driver; falls with CKI
XMWLpa wlenn CKI VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u  $ small NAND3: one inverter load
XMWLpb wlenn ckd VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
XMWLpc wlenn PCHB VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
XMWLna wlenn CKI mwl_x1 VSS sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMWLnb mwl_x1 ckd mwl_x2 VSS sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMWLnc mwl_x2 PCHB VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMWOp WLEN wlenn VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u  $ WLEN: decoder (a few gates, about 10 fF) and the QLE gate
XMWOn WLEN wlenn VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u
* ---- QLE: static set/hold gate. qleb = not(WLEN.RDEN + QLE.SLPB.(CKN + ckd)). CKN falls at CLK
*      rising before CKI rises and ckd is still low: the hold breaks two stages before PCHB falls.
XMQN1 qleb WLEN qln1 VSS sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u  $ set branch: WLEN and RDEN in a read; opens QLE within about 0.5 ns at ss_cold
XMQN2 qln1 RDEN VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMQN3 qleb QLE qln2 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ hold branch: keeps QLE after WLEN falls, until CKN falls
XMQN4 qln2 SLPB qln3 VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMQN5 qln3 CKN VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMQN6 qln3 ckd VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMQP1 qlp1 WLEN VDD VDD sg13_lv_pmos w=2.4u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u  $ pull-up: three in series on the closing path, so wide
XMQP2 qlp1 RDEN VDD VDD sg13_lv_pmos w=2.4u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u
XMQP3 qleb QLE qlp1 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ hold-off path: only at sleep entry, not timing
XMQP4 qleb SLPB qlp1 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMQP6 qlp2 ckd qlp1 VDD sg13_lv_pmos w=2.4u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u  $ closing path at CLK rising: CKN, the late input, next to qleb, whose stack is then charged before it
XMQP5 qleb CKN qlp2 VDD sg13_lv_pmos w=3.6u l=0.13u as=1.044p ad=1.044p ps=7.78u pd=7.78u
XMQOp QLE qleb VDD VDD sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u  $ QLE: 16 latch enables (26 fF by gate charge at tt) + 20 fF wire; wide NMOS for a fast close
XMQOn QLE qleb VSS VSS sg13_lv_nmos w=3.6u l=0.13u as=1.044p ad=1.044p ps=7.78u pd=7.78u
* ---- float window
XFLT REPL WREN RETN FLT VDD VSS lw_ctrl_float
* ---- wire loads inside the block
* wire load: CKN to the CKI driver and 6 registers
Cw_ckn CKN VSS 3f
* wire load: CKI inside the block, to 6 registers and the pulse logic
Cw_cki CKI VSS 3f
* wire load: the nets that run across the 16 columns (about 48 um each, with coupling), to the
* column read and write blocks
Cw_ckw_col CKW VSS 20f
Cw_pchb_col PCHB VSS 20f
Cw_qle_col QLE VSS 20f
Cw_flt_col FLT VSS 20f
Cw_wren_col WREN VSS 20f
Cw_reti_col RETI VSS 20f
Cw_retn_col RETN VSS 20f
Cw_vret_col VRET VSS 20f
.ends lw_ctrl
