* top, flat extraction with wiring capacitors
.subckt top A B VSS
X0 A B VSS VSS sg13_hv_nmos w=1u l=1u
Cw0 A VSS 40f
Cw1 A B 1e-14
Cw2 B VSS 2.5e-14
.ends
