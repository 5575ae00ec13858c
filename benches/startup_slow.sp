Gamlow power-up on a 1 ms supply ramp
.include $ROOT/cells/gamlow.sp

.param t_start=1u t_ramp=1m
.csparam vsupply={vdd}
.csparam t_ref={t_start + t_ramp*2.7/vdd}
.csparam t_end={t_start + t_ramp + 50u}
.csparam t_stop={t_start + t_ramp + 200u}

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
tran 1u $&t_stop 0 200n

* Reference instant from the stimulus: the source side passes 2.7 V. VREF must
* be in its band 50 us after the ramp ends, around the level 150 us later.
wrdata vref.dat v(vref)
echo "event = $&t_ref $&t_end $&t_stop" > events.txt
.endc
.end
