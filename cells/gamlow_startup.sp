* Gamlow start-up

.subckt gamlow_startup vdd vss gate na en nbias

* sense: 1/5 of a mirror unit, so 1 uA once the mirror runs
XS1 sense gate vdd vdd sg13_hv_pmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* pull-down: 1/9 of the bias unit, about 0.1 uA, so release comes near a tenth of the mirror current
XS2 sense nbias vss vss sg13_hv_nmos w=0.45u l=20u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
* Kick into na while sense is low. Its source is en, not vdd, so it cannot
* conduct while the reference is disabled and sense floats.
XS3 na sense en vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends gamlow_startup
