* lw_ctrl: control block of lazywake-regfile (sg13_lv MOS only, all on VDD).
* Clock gate CKI = CLK and not SLEEP; input registers for A[3:0], WE, EN (rising CKI, static,
* hold through sleep); RDEN/WREN forced 0 in sleep; self-timed precharge pulse PCHB (held low
* in sleep from a delayed SLP); WLEN from the pulse's trailing edge as seen after the PCHB driver;
* QLE (read cycles, WLEN rising to next CLK rising, closed from CKN before PCHB falls);
* float window FLT from REPL on writes; SLP/SLPB buffers.
* Sizes: L 0.13 um unless a delay needs a long channel; junction areas from a 0.29 um diffusion.
* Ports: CLK A0 A1 A2 A3 WE EN SLEEP REPL AQ0 AQ1 AQ2 AQ3 CKI PCHB WLEN RDEN WREN FLT QLE SLP SLPB VDD VSS
.subckt lw_ctrl CLK A0 A1 A2 A3 WE EN SLEEP REPL AQ0 AQ1 AQ2 AQ3 CKI PCHB WLEN RDEN WREN FLT QLE SLP SLPB
+ VDD VSS
* ---- sleep buffers. SLPB first, one stage from SLEEP, so that CKI follows a wake in two stages
XMSBp SLPB SLEEP VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ SLPB: footer gate (10 fF) and four internal gates
XMSBn SLPB SLEEP VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMSLp SLP SLPB VDD VDD sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u  $ SLP: decoder gating and header gate (about 35 fF)
XMSLn SLP SLPB VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
* ---- clock gate: CKN = not (CLK and SLPB), CKI = not CKN
XMCGpa CKN CLK VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u  $ CKN drives the CKI driver and 6 flops' clock gates (about 20 fF)
XMCGpb CKN SLPB VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u
XMCGna CKN CLK mcg_x VSS sg13_lv_nmos w=2.4u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u
XMCGnb mcg_x SLPB VSS VSS sg13_lv_nmos w=2.4u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u
XMCKp CKI CKN VDD VDD sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u  $ CKI: 16 column registers (32 fF) + 20 fF wire + internal (about 65 fF)
XMCKn CKI CKN VSS VSS sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
* ---- input registers (static transmission-gate master-slave, 16 devices each)
* flop a0: A0 -> AQ0 (slave storage node s_a0 = not AQ0)
XMTa0n m_a0 CKN A0 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ master pass gate, open while CKI low: min L, W for a 0.3 ns setup at ss_cold
XMTa0p m_a0 CKI A0 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMIa0p mb_a0 m_a0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ master inverter: drives the slave pass gate and its own feedback
XMIa0n mb_a0 m_a0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMFa0p1 mf1_a0 mb_a0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u  $ master feedback, on while CKI high: minimum size, static hold
XMFa0p2 m_a0 CKN mf1_a0 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMFa0n2 m_a0 CKI mf2_a0 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMFa0n1 mf2_a0 mb_a0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMSa0n s_a0 CKI mb_a0 VSS sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u  $ slave pass gate, open while CKI high
XMSa0p s_a0 CKN mb_a0 VDD sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
XMOa0p AQ0 s_a0 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ slave inverter is the output: W for a few decoder gates within the 0.8 ns budget
XMOa0n AQ0 s_a0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMGa0p1 sg1_a0 AQ0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u  $ slave feedback, on while CKI low: holds through sleep
XMGa0p2 s_a0 CKI sg1_a0 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMGa0n2 s_a0 CKN sg2_a0 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMGa0n1 sg2_a0 AQ0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
* flop a1: A1 -> AQ1 (slave storage node s_a1 = not AQ1)
XMTa1n m_a1 CKN A1 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ master pass gate, open while CKI low: min L, W for a 0.3 ns setup at ss_cold
XMTa1p m_a1 CKI A1 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMIa1p mb_a1 m_a1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ master inverter: drives the slave pass gate and its own feedback
XMIa1n mb_a1 m_a1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMFa1p1 mf1_a1 mb_a1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u  $ master feedback, on while CKI high: minimum size, static hold
XMFa1p2 m_a1 CKN mf1_a1 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMFa1n2 m_a1 CKI mf2_a1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMFa1n1 mf2_a1 mb_a1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMSa1n s_a1 CKI mb_a1 VSS sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u  $ slave pass gate, open while CKI high
XMSa1p s_a1 CKN mb_a1 VDD sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
XMOa1p AQ1 s_a1 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ slave inverter is the output: W for a few decoder gates within the 0.8 ns budget
XMOa1n AQ1 s_a1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMGa1p1 sg1_a1 AQ1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u  $ slave feedback, on while CKI low: holds through sleep
XMGa1p2 s_a1 CKI sg1_a1 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMGa1n2 s_a1 CKN sg2_a1 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMGa1n1 sg2_a1 AQ1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
* flop a2: A2 -> AQ2 (slave storage node s_a2 = not AQ2)
XMTa2n m_a2 CKN A2 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ master pass gate, open while CKI low: min L, W for a 0.3 ns setup at ss_cold
XMTa2p m_a2 CKI A2 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMIa2p mb_a2 m_a2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ master inverter: drives the slave pass gate and its own feedback
XMIa2n mb_a2 m_a2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMFa2p1 mf1_a2 mb_a2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u  $ master feedback, on while CKI high: minimum size, static hold
XMFa2p2 m_a2 CKN mf1_a2 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMFa2n2 m_a2 CKI mf2_a2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMFa2n1 mf2_a2 mb_a2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMSa2n s_a2 CKI mb_a2 VSS sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u  $ slave pass gate, open while CKI high
XMSa2p s_a2 CKN mb_a2 VDD sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
XMOa2p AQ2 s_a2 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ slave inverter is the output: W for a few decoder gates within the 0.8 ns budget
XMOa2n AQ2 s_a2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMGa2p1 sg1_a2 AQ2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u  $ slave feedback, on while CKI low: holds through sleep
XMGa2p2 s_a2 CKI sg1_a2 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMGa2n2 s_a2 CKN sg2_a2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMGa2n1 sg2_a2 AQ2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
* flop a3: A3 -> AQ3 (slave storage node s_a3 = not AQ3)
XMTa3n m_a3 CKN A3 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ master pass gate, open while CKI low: min L, W for a 0.3 ns setup at ss_cold
XMTa3p m_a3 CKI A3 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMIa3p mb_a3 m_a3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ master inverter: drives the slave pass gate and its own feedback
XMIa3n mb_a3 m_a3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMFa3p1 mf1_a3 mb_a3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u  $ master feedback, on while CKI high: minimum size, static hold
XMFa3p2 m_a3 CKN mf1_a3 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMFa3n2 m_a3 CKI mf2_a3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMFa3n1 mf2_a3 mb_a3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMSa3n s_a3 CKI mb_a3 VSS sg13_lv_nmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u  $ slave pass gate, open while CKI high
XMSa3p s_a3 CKN mb_a3 VDD sg13_lv_pmos w=0.4u l=0.13u as=0.116p ad=0.116p ps=1.38u pd=1.38u
XMOa3p AQ3 s_a3 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ slave inverter is the output: W for a few decoder gates within the 0.8 ns budget
XMOa3n AQ3 s_a3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMGa3p1 sg1_a3 AQ3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u  $ slave feedback, on while CKI low: holds through sleep
XMGa3p2 s_a3 CKI sg1_a3 VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMGa3n2 s_a3 CKN sg2_a3 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMGa3n1 sg2_a3 AQ3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
* flop we: WE -> weq (slave storage node web = not weq)
XMTwen m_we CKN WE VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ master pass gate, open while CKI low: min L, W for a 0.3 ns setup at ss_cold
XMTwep m_we CKI WE VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMIwep mb_we m_we VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u  $ master inverter: drives the slave pass gate and its own feedback, wider: enable path
XMIwen mb_we m_we VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMFwep1 mf1_we mb_we VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u  $ master feedback, on while CKI high: minimum size, static hold
XMFwep2 m_we CKN mf1_we VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMFwen2 m_we CKI mf2_we VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMFwen1 mf2_we mb_we VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMSwen web CKI mb_we VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ slave pass gate, open while CKI high
XMSwep web CKN mb_we VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMOwep weq web VDD VDD sg13_lv_pmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u  $ slave inverter is the output: drives the enable NAND3s within the 0.8 ns budget
XMOwen weq web VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMGwep1 sg1_we weq VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u  $ slave feedback, on while CKI low: holds through sleep
XMGwep2 web CKI sg1_we VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMGwen2 web CKN sg2_we VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMGwen1 sg2_we weq VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
* flop en: EN -> enq (slave storage node enb = not enq)
XMTenn m_en CKN EN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ master pass gate, open while CKI low: min L, W for a 0.3 ns setup at ss_cold
XMTenp m_en CKI EN VDD sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMIenp mb_en m_en VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u  $ master inverter: drives the slave pass gate and its own feedback, wider: enable path
XMIenn mb_en m_en VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMFenp1 mf1_en mb_en VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u  $ master feedback, on while CKI high: minimum size, static hold
XMFenp2 m_en CKN mf1_en VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMFenn2 m_en CKI mf2_en VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMFenn1 mf2_en mb_en VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMSenn enb CKI mb_en VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ slave pass gate, open while CKI high
XMSenp enb CKN mb_en VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMOenp enq enb VDD VDD sg13_lv_pmos w=1.4u l=0.13u as=0.406p ad=0.406p ps=3.38u pd=3.38u  $ slave inverter is the output: drives the enable NAND3s within the 0.8 ns budget
XMOenn enq enb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMGenp1 sg1_en enq VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u  $ slave feedback, on while CKI low: holds through sleep
XMGenp2 enb CKI sg1_en VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMGenn2 enb CKN sg2_en VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMGenn1 sg2_en enq VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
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
*      sets the width (about 1 ns at ss_cold). Change L (or the stage count, kept odd) to move it.
XMPD1p ckc1 CKI VDD VDD sg13_lv_pmos w=0.3u l=0.42u as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ pulse delay stage: long L sets the delay with few devices
XMPD1n ckc1 CKI VSS VSS sg13_lv_nmos w=0.15u l=0.42u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMPD2p ckc2 ckc1 VDD VDD sg13_lv_pmos w=0.3u l=0.42u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMPD2n ckc2 ckc1 VSS VSS sg13_lv_nmos w=0.15u l=0.42u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMPD3p ckc3 ckc2 VDD VDD sg13_lv_pmos w=0.3u l=0.42u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMPD3n ckc3 ckc2 VSS VSS sg13_lv_nmos w=0.15u l=0.42u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMPD4p ckc4 ckc3 VDD VDD sg13_lv_pmos w=0.3u l=0.42u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMPD4n ckc4 ckc3 VSS VSS sg13_lv_nmos w=0.15u l=0.42u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMPD5p ckdn ckc4 VDD VDD sg13_lv_pmos w=0.3u l=0.42u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMPD5n ckdn ckc4 VSS VSS sg13_lv_nmos w=0.15u l=0.42u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMPDDp ckd ckdn VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ ckd = CKI delayed: arms WLEN and the QLE hold after the pulse
XMPDDn ckd ckdn VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMPNpa pulse_n CKI VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ pulse_n low for the pulse
XMPNpb pulse_n ckdn VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMPNna pulse_n CKI mpn_x VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMPNnb mpn_x ckdn VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
* ---- sleep hold of the precharge: holdb = SLP delayed and inverted. It falls about 1 ns after SLP
*      rises, so QLE closes first; at wake it rises about 1 ns after SLP falls, after the pulse has
*      started, so PCHB has no glitch between the hold and the wake pulse. Static from power-up.
XMSD1p sld1 SLP VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ sleep-hold delay stage: long L
XMSD1n sld1 SLP VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMSD2p sld2 sld1 VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMSD2n sld2 sld1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMHBp holdb sld2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ last stage at minimum L: a clean edge into the precharge gate
XMHBn holdb sld2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMPCpa pch pulse_n VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u  $ pch = 1 precharges; drives the PCHB driver
XMPCpb pch holdb VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMPCna pch pulse_n mpc_x VSS sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMPCnb mpc_x holdb VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMPBp PCHB pch VDD VDD sg13_lv_pmos w=4.5u l=0.13u as=1.305p ad=1.305p ps=9.58u pd=9.58u  $ PCHB: 16 precharge gates (24 fF) + 20 fF wire; wide PMOS: a sharp end of precharge before WLEN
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
XMQP5 qlp2 CKN qlp1 VDD sg13_lv_pmos w=2.4u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u  $ closing path at CLK rising
XMQP6 qleb ckd qlp2 VDD sg13_lv_pmos w=2.4u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u
XMQOp QLE qleb VDD VDD sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u  $ QLE: 16 latch enables (32 fF) + 20 fF wire; wide NMOS for a fast close
XMQOn QLE qleb VSS VSS sg13_lv_nmos w=2.4u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u
* ---- float window: FLT = REPLb and not REPLb delayed and WREN; chain of 7 long-L inverters
*      sets the float time (about 1.5 ns at sf_cold). Change L (or the count, kept odd) to move it.
XMRIp repln REPL VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ REPL input: P/N 1 trips at 0.46 to 0.49 VDD over the corners (VDD/2)
XMRIn repln REPL VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMRBp replb repln VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u  $ clean REPL for the window gate and chain
XMRBn replb repln VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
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
XMFOp FLT fltn VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ FLT: 16 header gates (32 fF) + 20 fF wire
XMFOn FLT fltn VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* ---- wire loads inside the block
* wire load: CKN to the CKI driver and 6 registers
Cw_ckn CKN VSS 3f
* wire load: CKI inside the block, to 6 registers and the pulse logic
Cw_cki CKI VSS 3f
* wire load: the nets that run across the 16 columns (about 48 um each, with coupling), to the
* column read and write blocks
Cw_cki_col CKI VSS 20f
Cw_pchb_col PCHB VSS 20f
Cw_qle_col QLE VSS 20f
Cw_flt_col FLT VSS 20f
Cw_wren_col WREN VSS 20f
.ends lw_ctrl
