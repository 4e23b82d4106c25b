* lw_sleep: sleep switches of the lazywake-regfile decoder (sg13_lv MOS only).
* One merged PMOS header VDD -> VVDDd and one NMOS footer VGNDd -> VSS, both off while SLPB = 0.
* VVDDd feeds every decoder stage whose sleep output is 0 (address gates, predecoder and enable
* inverters, word-line drivers); VGNDd takes the NMOS stacks of every NAND (sleep output 1).
* Both gates are driven here from SLPB, so lw_ctrl's SLPB sees only these drivers' inputs.
.subckt lw_sleep SLPB VVDDd VGNDd VDD VSS
* header gate driver, on true VDD and VSS (it must work while the rails are cut)
* NMOS: pulls the header gate (about 0.9 pF) down at wake, to VDD/2 in 0.46 ns and to 0.05 VDD in
* 1.62 ns at ss_cold (sleep_rails); two in series because in sleep it holds off the whole of VDD,
* and the stack cuts its leakage
XDN1 HG  SLPB hgn VSS sg13_lv_nmos w=8.0u l=0.13u ng=2 as=1.2p ad=0.6p ps=10.4u pd=4.3u
XDN2 hgn SLPB VSS VSS sg13_lv_nmos w=8.0u l=0.13u ng=2 as=1.2p ad=0.6p ps=10.4u pd=4.3u
* PMOS: turns the header off on entering sleep, not timed (SLEEP rises with CLK low)
XDP HG SLPB VDD VDD sg13_lv_pmos w=2.0u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* footer gate driver FG = SLPB through two inverters of its own, so the footer does not wait for
* the slow header gate; about 0.1 pF of footer gate
XFIP FGB SLPB VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
XFIN FGB SLPB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.18p ad=0.18p ps=1.8u pd=1.8u
XFP FG FGB VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.48p ad=0.48p ps=3.8u pd=3.8u
XFN FG FGB VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* header: 224 um at L 0.35 um (28 fingers of 8 um). The WWL driver's charge through it cost 4.6 %
* of decoder delay at 48 um (L 0.13) and 2.1 % at this size (ss_cold, against ideal rails). The long
* L cuts its off current for its on current, so the decoder's sleep leakage stays 80 % below idle
* at ff_hot; at L 0.13 the cut was 67 % to 74 % for any width that kept the delay loss under 2.5 %
XH VVDDd HG VDD VDD sg13_lv_pmos w=224u l=0.35u ng=28 as=33.6p ad=30.0p ps=270u pd=240u
* footer: 60 um (12 fingers of 5 um). The NAND stacks' pull-down passes through it; 10 um cost
* 2 % of decoder delay at tt, 60 um under 0.5 %
XF VGNDd FG VSS VSS sg13_lv_nmos w=60u l=0.13u ng=12 as=9.0p ad=7.5p ps=84u pd=72u
.ends lw_sleep
