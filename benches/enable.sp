Gamlow enable sequence on a steady supply
.include $ROOT/cells/gamlow.sp

* Power up with EN low, then EN high at 30 us, low at 100 us, high at 200 us,
* and from 270 us at 0.3 VDD, a low level that must still turn the reference off
.csparam vsupply={vdd}
Vsup sup 0 pwl(0 0 10u {vdd})
Rsup sup vdd 10
Ven ensrc 0 pwl(0 0 30u 0 30.1u {vdd} 100u {vdd} 100.1u 0 200u 0 200.1u {vdd} 270u {vdd} 270.1u {0.3*vdd})
Ren ensrc en 10k

* TRIM pins held at the bits of code (two's complement, -32 to 31), each
* through 10 kOhm from a copy of VDD, so a high bit follows a supply ramp
.param code=0
.param code_word={code < 0 ? code + 64 : code}
.param trim_bit5={floor(code_word/32) - 2*floor(code_word/64)}
.param trim_bit4={floor(code_word/16) - 2*floor(code_word/32)}
.param trim_bit3={floor(code_word/8) - 2*floor(code_word/16)}
.param trim_bit2={floor(code_word/4) - 2*floor(code_word/8)}
.param trim_bit1={floor(code_word/2) - 2*floor(code_word/4)}
.param trim_bit0={code_word - 2*floor(code_word/2)}
Etrim5 trim5_src 0 vdd 0 {trim_bit5}
Etrim4 trim4_src 0 vdd 0 {trim_bit4}
Etrim3 trim3_src 0 vdd 0 {trim_bit3}
Etrim2 trim2_src 0 vdd 0 {trim_bit2}
Etrim1 trim1_src 0 vdd 0 {trim_bit1}
Etrim0 trim0_src 0 vdd 0 {trim_bit0}
Rtrim5 trim5_src trim5 10k
Rtrim4 trim4_src trim4 10k
Rtrim3 trim3_src trim3 10k
Rtrim2 trim2_src trim2 10k
Rtrim1 trim1_src trim1 10k
Rtrim0 trim0_src trim0 10k

Xdut vdd 0 en vref trim5 trim4 trim3 trim2 trim1 trim0 gamlow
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
