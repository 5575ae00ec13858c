Chopper switch on-resistance and gate charge, one 0.5/0.5 um sg13_hv_nmos
* Both ends of the channel sit at vin (the chopper nodes are near 0.7 to
* 0.95 V) and the gate is at the supply, as a phase line holds it.

.param vin=0.95
Vg g 0 {vdd}
Vd d 0 {vin}
Vs s 0 {vin}
Xsw d g s 0 sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gate charge over a full phase swing, from a slow ramp
Vgr gr 0 pwl(0 0 1u {vdd})
Xsr dr gr sr 0 sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Vdr dr 0 {vin}
Vsr sr 0 {vin}

.control
op
let ron_kohm = 1e-3/@n.xsw.nsg13_hv_nmos[gds]
echo "ron_kohm = $&ron_kohm"
tran 1n 1u
meas tran charge integ i(vgr) from=0 to=1u
let gate_charge_fc = -1e15*charge
echo "gate_charge_fc = $&gate_charge_fc"
.endc
.end
