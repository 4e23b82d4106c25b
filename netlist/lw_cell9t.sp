* lw_cell9t: 9T bit cell of lazywake-regfile (sg13_lv MOS only).
* 6T core on VVDD (column virtual supply, floated during a write), PMOS bulks on VDD.
* Write port: M5/M6 on WWL to WBL/WBLB. Read port: M8 (gate RWL) from RBL to node RX,
* M9 (gate S) from RX to RY, M7 (gate S) from RY to VSS. A stored 1 (S high) discharges RBL.
* RX and RY float in hold, as in the reference cell (its read-buffer PMOS is left out).
* Every device is its own instance (no m=), so mismatch draws each one separately.
* Diffusion areas and perimeters are the drawn cell's (layout/lw_array.py, as Magic extracts it).
* Ports: WWL WBL WBLB RWL RBL VVDD VDD VSS
.subckt lw_cell9t WWL WBL WBLB RWL RBL VVDD VDD VSS
* pull-ups: narrowest W, L above minimum for matching; weak so that WBL/WBLB win a write
XM1 S  SB VVDD VDD sg13_lv_pmos w=0.15u l=0.18u as=0.0555p ad=0.1005p ps=0.74u pd=1.34u
XM2 SB S  VVDD VDD sg13_lv_pmos w=0.15u l=0.18u as=0.0555p ad=0.1005p ps=0.74u pd=1.34u
* pull-downs: 2x the pull-up W, L above minimum so that hold SNM keeps its 3-sigma margin at 0.9 V
XM3 S  SB VSS VSS sg13_lv_nmos w=0.30u l=0.18u as=0.24p ad=0.075p ps=2.06u pd=0.8u
XM4 SB S  VSS VSS sg13_lv_nmos w=0.30u l=0.18u as=0.16p ad=0.075p ps=1.37u pd=0.8u
* write access: minimum L, W of the pull-down so a 0 on WBL/WBLB overpowers the floated pull-up
XM5 S  WWL WBL  VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.075p ps=1.28u pd=0.8u
XM6 SB WWL WBLB VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.075p ps=1.28u pd=0.8u
* read access: it sets the read current; 0.38 um, since at 0.20 um read_sense missed at ss_cold on
* the drawn RBL (doc/failures.md)
XM8 RBL RWL RX VSS sg13_lv_nmos w=0.38u l=0.13u as=0.0685p ad=0.1406p ps=0.78u pd=1.5u
* read stack: wider than M8, so the series stack costs little read current. A stored 0 leaves
* three off devices between RBL and VSS; a stored 1, the case that leaks into a high RBL, leaves
* M8 alone
XM9 RX S RY VSS sg13_lv_nmos w=0.48u l=0.13u as=0.0432p ad=0.0685p ps=0.66u pd=0.78u
XM7 RY S VSS VSS sg13_lv_nmos w=0.48u l=0.13u as=0.16p ad=0.0432p ps=1.37u pd=0.66u
.ends lw_cell9t
