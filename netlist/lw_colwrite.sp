* lw_colwrite: write column circuit of lazywake-regfile, one per column (sg13_lv MOS only).
* D register (static master-slave, transmission gates, clocked-inverter feedback), taking D at
* CKI rising; WBL = Dq and WRW, WBLB = (not Dq) and WRW as two NOR2 on the register's two nodes
* and WRWB (both parked low while WRW = 0); VVDDc header PMOS, off while FLT = 1; NMOS clamp
* from VDD that holds the floating VVDDc near VDD - Vtn, cut in retention; NMOS retention switch
* from the retention rail VRET to VVDDc, on while RETI = 1.
.subckt lw_colwrite D CKI WRW FLT RETI RETN WBL WBLB VVDDc VRET VDD VSS
* CKB: one minimum inverter gives the second clock phase
XMNK CKB CKI VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMPK CKB CKI VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* master: transmission gate D -> M, open while CKI = 0; minimum
XMNM1 D CKB M VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMPM1 D CKI M VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
* master inverter M -> MB: drives the slave gate and the feedback
XMNM2 MB M VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMPM2 MB M VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* master feedback MB -> M, on while CKI = 1: minimum, unratioed (clocked off while M is written)
XMPM3 PM MB VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.022p ps=0.88u pd=0.44u
XMPM4 M CKB PM VDD sg13_lv_pmos w=0.15u l=0.13u as=0.022p ad=0.043p ps=0.44u pd=0.88u
XMNM4 M CKI NM VSS sg13_lv_nmos w=0.15u l=0.13u as=0.022p ad=0.043p ps=0.44u pd=0.88u
XMNM3 NM MB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.022p ps=0.88u pd=0.44u
* slave: transmission gate MB -> S, open while CKI = 1; S = not Dq
XMNS1 MB CKI S VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMPS1 MB CKB S VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
* slave inverter S -> SB (SB = Dq): 2x minimum, it drives the WBLB NOR and the feedback
XMNS2 SB S VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMPS2 SB S VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
* slave feedback SB -> S, on while CKI = 0 (static through sleep, where CKI = 0): minimum
XMPS3 PS SB VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.022p ps=0.88u pd=0.44u
XMPS4 S CKI PS VDD sg13_lv_pmos w=0.15u l=0.13u as=0.022p ad=0.043p ps=0.44u pd=0.88u
XMNS4 S CKB NS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.022p ad=0.043p ps=0.44u pd=0.88u
XMNS3 NS SB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.022p ps=0.88u pd=0.44u
* WRWB: minimum inverter, drives two NOR inputs
XMNW WRWB WRW VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMPW WRWB WRW VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* WBL = NOR(S, WRWB). NMOS 1 um: 3x the cell's access NMOS, so the driver adds little to the
* write path's resistance; series PMOS 1.5 um: WBL rises long before the word line
XMNA1 WBL S VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.29p ad=0.29p ps=2.6u pd=2.6u
XMNA2 WBL WRWB VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.29p ad=0.29p ps=2.6u pd=2.6u
XMPA1 PWA WRWB VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.217p ps=3.58u pd=1.79u
XMPA2 WBL S PWA VDD sg13_lv_pmos w=1.5u l=0.13u as=0.217p ad=0.44p ps=1.79u pd=3.6u
* WBLB = NOR(SB, WRWB): same sizes
XMNB1 WBLB SB VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.29p ad=0.29p ps=2.6u pd=2.6u
XMNB2 WBLB WRWB VSS VSS sg13_lv_nmos w=1.0u l=0.13u as=0.29p ad=0.29p ps=2.6u pd=2.6u
XMPB1 PWB WRWB VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.217p ps=3.58u pd=1.79u
XMPB2 WBLB SB PWB VDD sg13_lv_pmos w=1.5u l=0.13u as=0.217p ad=0.44p ps=1.79u pd=3.6u
* header: 1 um recharges VVDDc (about 30 fF with the half-selected cells' high nodes) to within
* 10 mV of VDD about 0.5 ns after the float (sf_cold), and keeps it within 8 mV in reads; off while FLT = 1
XMPH VVDDc FLT VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.29p ad=0.29p ps=2.6u pd=2.6u
* clamp: minimum NMOS diode from VDD; it feeds the floating VVDDc only below VDD - Vtn (about half
* VDD), so the half-selected cells keep their data while the written cell's pull-ups still give way.
* VVDDc droops only about 0.1 V/ns in a contested write, so it is a backstop for long floats.
* Its gate is RETN, not VDD: in retention it would hold VVDDc at VDD - Vtn, above VDDR, and feed
* VDDR from VDD.
XMNC VDD RETN VVDDc VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.9u pd=0.9u
* retention switch: minimum, at minimum L, which leaks least with VDD absent (the halo raises Vt
* at short L: 1.6 nA at 0.13 um, 3.7 nA at 0.18 um, ff_hot, Vgs = 0). At ss_cold its gate is
* below Vt, so it takes VVDDc from VDD down to VRET in tens of microseconds.
XMNR VRET RETI VVDDc VSS sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.9u pd=0.9u
.ends lw_colwrite
