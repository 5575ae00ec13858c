* Gamlow enable buffer and switches

.subckt gamlow_enable vdd vss en_pin en en_b gate vref

* EN buffer
* first stage: 4/2 um PMOS against a 1/4 um NMOS raises the trip point, so EN
* at 0.3 VDD still reads low at fast, and the long channels limit the crowbar current
XIN1 en_b en_pin vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIP1 en_b en_pin vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* second stage: plain 1:2 inverter, it drives only gates
XIN2 en en_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIP2 en en_b vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* park the mirror gates at vdd; the second stage is clamped off meanwhile, so 2/0.5 um is enough
XPARK gate en vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* discharge VREF and its 5 pF load; a few kOhm on-resistance empties it in nanoseconds
XDIS vref en_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends gamlow_enable
