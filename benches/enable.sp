Gamlow enable sequence on a steady supply
.include $ROOT/cells/gamlow.sp

* Power up with EN low, then EN high at 30 us, low at 200 us, high at 300 us,
* and from 470 us at 0.3 VDD, a low level that must still turn the reference off
.csparam vsupply={vdd}
Vsup sup 0 pwl(0 0 10u {vdd})
Rsup sup vdd 10
Ven ensrc 0 pwl(0 0 30u 0 30.1u {vdd} 200u {vdd} 200.1u 0 300u 0 300.1u {vdd} 470u {vdd} 470.1u {0.3*vdd})
Ren ensrc en 10k

Xdut vdd 0 en vref gamlow
* ADC reference input, 5 pF
Xload vref 0 cap_cmim w=57.7u l=57.7u

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(vdd) v(en) i(vsup) v(xdut.na) v(xdut.nb)
tran 20n 560u 0 50n

* Off current from 50 us after EN falls, with EN at VSS
meas tran ioff avg i(vsup) from=250u to=290u
let off_current = -ioff*1e9
echo "off_current = $&off_current"
meas tran ioff_low_level avg i(vsup) from=520u to=560u
let off_current_en_0p3vdd = -ioff_low_level*1e9
echo "off_current_en_0p3vdd = $&off_current_en_0p3vdd"

* Lowest amplifier inputs over the whole sequence
meas tran na_lowest min v(xdut.na)
meas tran nb_lowest min v(xdut.nb)
let input_min = na_lowest
if nb_lowest < na_lowest
  let input_min = nb_lowest
end
echo "na_min = $&na_lowest"
echo "nb_min = $&nb_lowest"
echo "input_min = $&input_min"

* VREF must be in its band 50 us after each EN rise, around the level read
* 160 us after it, just before EN falls or goes to 0.3 VDD
wrdata vref.dat v(vref)
echo "event = 30e-6 80e-6 190e-6" > events.txt
echo "event = 300e-6 350e-6 460e-6" >> events.txt

* Waveforms for the datasheet plot
wrdata waves.dat v(vref) v(vdd) v(en)
.endc
.end
