* lw_sleep: sleep switches of the lazywake-regfile decoder (sg13_lv MOS only).
* One merged PMOS header VDD -> VVDDd (off in sleep) and one NMOS footer VGNDd -> VSS (off when
* SLPB = 0). Every decoder stage whose sleep output is 0 draws from VVDDd. VGNDd is kept for stages
* whose sleep output is 1 and that are not off-off stacked NANDs: none in the present decoder.
* The header gate (about 80 fF of inversion charge) is driven by a local inverter from SLPB, so
* lw_ctrl's SLP sees only the decoder's address gates and its SLPB sees about 5 fF here.
* Ports: SLP SLPB VVDDd VGNDd VDD VSS (SLP is not used inside; kept for the interface)
.subckt lw_sleep SLP SLPB VVDDd VGNDd VDD VSS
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
* footer: no stage draws from VGNDd in this decoder; small, it only keeps the node defined
XF VGNDd SLPB VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
.ends lw_sleep
