Gamlow enable sequence on a steady supply
.include $ROOT/cells/gamlow.sp

* Power up with EN low, then EN high at 30 us, low at 100 us, high at 200 us,
* and from 270 us at 0.3 VDD, a low level that must still turn the reference off
.csparam vsupply={vdd}
Vsup sup 0 pwl(0 0 10u {vdd})
Rsup sup vdd 10
Ven ensrc 0 pwl(0 0 30u 0 30.1u {vdd} 100u {vdd} 100.1u 0 200u 0 200.1u {vdd} 270u {vdd} 270.1u {0.3*vdd})
Ren ensrc en 10k

Xdut vdd 0 en vref gamlow
* ADC reference input, 5 pF
Xload vref 0 cap_cmim w=57.7u l=57.7u

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(vdd) v(en) i(vsup)
tran 20n 360u 0 50n

* Off current from 50 us after EN falls, with EN at VSS
meas tran ioff avg i(vsup) from=150u to=190u
let off_current = -ioff*1e9
echo "off_current = $&off_current"
meas tran ioff_low_level avg i(vsup) from=320u to=360u
let off_current_en_0p3vdd = -ioff_low_level*1e9
echo "off_current_en_0p3vdd = $&off_current_en_0p3vdd"

* Both EN edges settle to the level held before EN falls
wrdata vref.dat v(vref)
echo "event = 30e-6 100e-6 99.9e-6" > events.txt
echo "event = 200e-6 260e-6 99.9e-6" >> events.txt

* Waveforms for the datasheet plot
wrdata waves.dat v(vref) v(vdd) v(en)
.endc
.end
