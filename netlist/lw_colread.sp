* lw_colread: read column circuit of lazywake-regfile, one per column (sg13_lv MOS only).
* RBL precharge (PCHB active low), weak keeper gated by SO, skewed sense RBL -> SO with its
* trip above VDD/2, and a static Q latch on VDD: transparent while QLE = 1 (Q = SO = stored bit),
* holding while QLE = 0. QLEB is made here from QLE.
* Sense: a plain skewed inverter cannot reach 0.6 VDD at ss_cold (the lv PMOS at |Vgs| = 0.36 V
* carries ~2 nA/um against ~0.7 uA of even a 0.15/2 um NMOS), so the sense NMOS has its source on
* a diode-connected NMOS: it conducts only above about two NMOS Vgs, which lifts the trip above
* VDD/2 at every corner (the datasheet's sense-trip table). While QLE = 1, SO's low level is a
* soft 0 (0.05 to 0.22 V), which the keeper and the latch input read as 0. While QLE = 0 a reset
* NMOS holds SO at a hard 0.
* Ports: RBL PCHB QLE Q VDD VSS
.subckt lw_colread RBL PCHB QLE Q VDD VSS
* precharge: 1 um lifts RBL (about 20 fF) from 0 to VDD well within a 1 ns pulse at ss_cold
XMPC RBL PCHB VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.29p ad=0.29p ps=2.6u pd=2.6u
* keeper: narrow and 2 um long; it holds a high RBL against 16 cells' leakage at ff_hot (RBL stays
* within 3 mV of VDD through a 9 ns word line) while costing the read stack little: at ss_cold a
* 0.5 um keeper made the read about 1 ns slower, since RBL must fall to about 0.35 V before SO moves
XMPK RBL SO VDD VDD sg13_lv_pmos w=0.15u l=2.0u as=0.05p ad=0.05p ps=0.9u pd=0.9u
* sense PMOS: 1 um; its gate is RBL load, so 2 um was slower (RBL discharge) than it gained on SO
XMPS SO RBL VDD VDD sg13_lv_pmos w=1.0u l=0.13u as=0.29p ad=0.29p ps=2.6u pd=2.6u
* sense NMOS: narrow, L 0.3 um; with the diode below it sets the trip (fs_hot lowest, ff_hot highest)
XMNS SO RBL SF VSS sg13_lv_nmos w=0.15u l=0.30u as=0.022p ad=0.043p ps=0.44u pd=0.88u
* source diode: raises the NMOS threshold of the sense by one Vgs
XMND SF SF VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.022p ps=0.88u pd=0.44u
* SO reset: while the latch is closed (QLE = 0: precharge, writes, idle, sleep) SO is held at a hard 0,
* because the degenerated sense NMOS alone would take tens of ns to pull SO down after a discharging
* read at ss_cold; it also keeps the keeper on. 2x minimum so it wins against the sense PMOS as
* RBL rises in the precharge
XMNR SO QLEB VSS VSS sg13_lv_nmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* QLEB: one minimum inverter for the latch's clock phases
XMNI QLEB QLE VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.043p ps=0.88u pd=0.88u
XMPI QLEB QLE VDD VDD sg13_lv_pmos w=0.30u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
* latch input: clocked inverter SO -> XB, on while QLE = 1; its gates isolate SO from the latch's
* charge, so opening the latch does not kick SO or the keeper; above minimum width: its gate
* capacitance also damps SO's dip below VSS as RBL couples down through the sense devices
XMPA1 PA SO VDD VDD sg13_lv_pmos w=0.60u l=0.13u as=0.174p ad=0.087p ps=1.78u pd=0.89u
XMPA2 XB QLEB PA VDD sg13_lv_pmos w=0.60u l=0.13u as=0.087p ad=0.174p ps=0.89u pd=1.78u
* NMOS pair 0.6 um: XB's fall sets Q's rise. At 0.3 um SO to Q took 0.62 ns at ss_cold, over the
* latch's half of the 1.0 ns sense-and-latch budget; 0.47 ns at 0.6 um (read_column, ss_cold)
XMNA2 XB QLE NA VSS sg13_lv_nmos w=0.60u l=0.13u as=0.087p ad=0.174p ps=0.89u pd=1.78u
XMNA1 NA SO VSS VSS sg13_lv_nmos w=0.60u l=0.13u as=0.174p ad=0.087p ps=1.78u pd=0.89u
* latch feedback: clocked inverter Q -> XB, on while QLE = 0; minimum, it only holds the node
XMPB1 PB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.043p ad=0.022p ps=0.88u pd=0.44u
XMPB2 XB QLE PB VDD sg13_lv_pmos w=0.15u l=0.13u as=0.022p ad=0.043p ps=0.44u pd=0.88u
XMNB2 XB QLEB NB VSS sg13_lv_nmos w=0.15u l=0.13u as=0.022p ad=0.043p ps=0.44u pd=0.88u
XMNB1 NB Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.043p ad=0.022p ps=0.88u pd=0.44u
* output inverter XB -> Q: drives 20 fF plus the bench in about 0.2 ns at ss_cold; it also closes the loop
XMPO Q XB VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.35p ad=0.35p ps=3.0u pd=3.0u
XMNO Q XB VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.17p ad=0.17p ps=1.8u pd=1.8u
.ends lw_colread
