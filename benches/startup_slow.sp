Gamlow power-up on a 1 ms supply ramp
.include $ROOT/cells/gamlow.sp

.param t_start=1u t_ramp=1m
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
save v(vref)
tran 1u 1.06m 0 200n

* Reference instant from the stimulus: the source side passes 2.7 V
let t_ref = 1u + 1m*2.7/vsupply
wrdata vref.dat v(vref)
echo "event = $&t_ref 1.06e-3 1.06e-3" > events.txt
.endc
.end
