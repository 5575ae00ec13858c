Gamlow power-up on a supply ramp
.include $ROOT/cells/gamlow.sp

* Nodes inside the clock cell's off stacks and the trim tree float, and some
* mismatch samples stopped (singular matrix, timestep too small) until every
* node had a 1 TOhm shunt, gmin was 1e-11 and each time point had up to 100
* iterations. The model's block decks, whose ideal servos the shunts upset, do
* without.
.option rshunt=1e12 gmin=1e-11 itl4=100

* t_ramp is 10 us for the locked rows; the ramp-rate row sweeps it to 1 ms
.param t_start=1u t_ramp=10u
.csparam vsupply={vdd}
* VREF must be in its band 50 us after the ramp ends, and the band's centre is
* read 150 us later still, so that a slow drift fails instead of moving the centre
.csparam t_ref={t_start + t_ramp*2.7/vdd}
.csparam t_end={t_start + t_ramp + 50u}
.csparam t_stop={t_start + t_ramp + 200u}
.csparam t_max={max(50n, t_ramp/2000)}

* Supply ramp behind 10 Ohm, EN tied to VDD through 10 kOhm
Vsup sup 0 pwl(0 0 {t_start} 0 {t_start+t_ramp} {vdd})
Rsup sup vdd 10
Ren vdd en 10k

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
save v(vref) v(vdd) i(vsup)
tran 20n $&t_stop 0 $&t_max

* Settled figures from the last 10 us
let t_settled = t_stop - 10u
meas tran vref_final avg v(vref) from=$&t_settled to=$&t_stop
meas tran isup avg i(vsup) from=$&t_settled to=$&t_stop
let supply_current = -isup*1e6
echo "vref = $&vref_final"
echo "supply_current = $&supply_current"

* Reference instant from the stimulus: the source side passes 2.7 V
wrdata vref.dat v(vref)
echo "event = $&t_ref $&t_end $&t_stop" > events.txt

* Waveforms for the datasheet plot
wrdata waves.dat v(vref) v(vdd)
.endc
.end
