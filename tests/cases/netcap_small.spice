* two nets and a rail, made up for tests/test_netcap.py
.subckt small A B VSS
X0 B A VSS VSS sg13_lv_nmos w=1u l=0.13u
Cw0 A VSS 2e-15
Cw1 a B 0.5f
Cw2 B VSS 3.0e-15
.ends small
