Gamlow enable sequence on a steady supply
.include $ROOT/cells/gamlow.sp

* Nodes inside the clock cell's off stacks and the trim tree float, and some
* mismatch samples stopped (singular matrix, timestep too small) until every
* node had a 1 TOhm shunt, gmin was 1e-11 and each time point had up to 100
* iterations. The model's block decks, whose ideal servos the shunts upset, do
* without.
.option rshunt=1e12 gmin=1e-11 itl4=100

* Power up with EN low, then EN high at 30 us, low at 200 us, high at 300 us,
* and from 470 us at 0.3 VDD, a low level that must still turn the reference off
.csparam vsupply={vdd}
Vsup sup 0 pwl(0 0 10u {vdd})
Rsup sup vdd 10
Ven ensrc 0 pwl(0 0 30u 0 30.1u {vdd} 200u {vdd} 200.1u 0 300u 0 300.1u {vdd} 470u {vdd} 470.1u {0.3*vdd})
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

* Continuous-time amplifier: CHOP and CLK held at VSS, each through 10 kOhm
Vchop chop_src 0 0
Rchop chop_src chop 10k
Vclk clk_src 0 0
Rclk clk_src clk 10k

Xdut vdd 0 en vref trim5 trim4 trim3 trim2 trim1 trim0 chop clk gamlow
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
