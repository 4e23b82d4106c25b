* lw_sleep: sleep switches of the lazywake-regfile decoder (sg13_lv MOS only).
* One merged PMOS header VDD -> VVDDd and one NMOS footer VGNDd -> VSS, both off while SLPB = 0.
* VVDDd feeds every decoder stage whose sleep output is 0 (address gates, predecoder and enable
* inverters, word-line drivers); VGNDd takes the NMOS stacks of every NAND (sleep output 1).
* The header gate (about 80 fF of inversion charge) is driven by a local inverter from SLPB, so
* lw_ctrl's SLPB sees only that inverter and the footer gate.
.subckt lw_sleep SLPB VVDDd VGNDd VDD VSS
* header gate driver HG = NOT SLPB, on true VDD/VSS (it must work while VVDDd is cut)
* NMOS: turns the header on at wake, 80 fF in well under 0.1 ns at ss_cold; in sleep its Ioff
* (output at VDD) adds to the standby current
XDN HG SLPB VSS VSS sg13_lv_nmos w=2.0u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* PMOS: turns the header off on entering sleep, not timed (SLEEP rises with CLK low): small
XDP HG SLPB VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
* header: 48 um (24 fingers of 2 um). 20 um gave +9.9 % on REPL and 40 um +5.1 % against ideal
* rails at ss_cold (peak load: a WWL driver charging about 32 fF in 0.2 ns); 48 um gives < 4.5 %.
* In sleep its Ioff is a small part of the decoder's standby current (20 um -> 48 um: +0.3 nA)
XH VVDDd HG VDD VDD sg13_lv_pmos w=48u l=0.13u ng=24 as=7.5p ad=7.2p ps=74u pd=72u
* footer: the NAND stacks' peak is one enable NAND2 and one row NAND3 at once, about a third of a
* word-line driver's; first cut 10 um (5 fingers of 2 um), to be sized with the header
XF VGNDd SLPB VSS VSS sg13_lv_nmos w=10u l=0.13u ng=5 as=1.8p ad=1.5p ps=16.2u pd=13.0u
.ends lw_sleep
