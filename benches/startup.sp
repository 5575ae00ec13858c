Gamlow power-up on a 10 us supply ramp
.include $ROOT/cells/gamlow.sp

.param t_start=1u t_ramp=10u
.csparam vsupply={vdd}

* Supply ramp behind 10 Ohm, EN tied to VDD through 10 kOhm
Vsup sup 0 pwl(0 0 {t_start} 0 {t_start+t_ramp} {vdd})
Rsup sup vdd 10
Ren vdd en 10k

Xdut vdd 0 en vref gamlow
* ADC reference input, 5 pF
Xload vref 0 cap_cmim w=57.7u l=57.7u

.control
set wr_singlescale
set wr_vecnames
save v(vref) i(vsup)
tran 20n 60u 0 50n

meas tran vref_final avg v(vref) from=50u to=60u
meas tran isup avg i(vsup) from=50u to=60u
let supply_current = -isup*1e6
echo "vref = $&vref_final"
echo "supply_current = $&supply_current"

* Reference instant from the stimulus: the source side passes 2.7 V
let t_ref = 1u + 10u*2.7/vsupply
wrdata vref.dat v(vref)
echo "event = $&t_ref 60e-6 60e-6" > events.txt
.endc
.end
