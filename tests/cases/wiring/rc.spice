* top, extracted with resistance
.subckt top A B VSS
X0 A B VSS VSS sg13_hv_nmos w=1u l=1u
Rw0 A A__n1 12.5
Rw1 VSS__t1 VSS__t2 182579000
rw2 VSS__t2 VSS__t3 5.39e14
Rw3 B B__n1 1e5
Cw0 A VSS 1e-15
.ends
