Gamlow supply rejection
.include $ROOT/cells/gamlow.sp

* Sparse: with KLU, the solver that the sign-off configuration chooses for
* the long transients, this deck's operating point at slow settled off the
* running point (VREF 1.1847 V, na - nb 1.4 mV); its analyses are short
.option sparse

Vsup sup 0 {vdd} ac 1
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
* Starting guess for the enable buffer, the mirror gates, the core and the
* trim string's ends. Without it gmin stepping stalls in the inverters and the
* loop at slow, and the string, tied to VREF only through the tap tree, stalls
* it at the crossing of slow devices and 3.6 V.
.nodeset v(xdut.on)={vdd} v(xdut.off)=0 v(xdut.gate)={vdd-1.3} v(xdut.na)=0.75 v(xdut.nb)=0.75 v(vref)=1.17 v(xdut.rtop)=1.21 v(xdut.r2)=1.13

* Small-signal current injection into leg 2 (nb) and leg 3 (the trim string's
* top), for the gain of each leg's current error to VREF
Inb 0 xdut.nb dc 0 ac 0
Ivref 0 xdut.rtop dc 0 ac 0
* ADC reference input, 5 pF
Xload vref 0 cap_cmim w=57.7u l=57.7u

.control
set wr_singlescale
set wr_vecnames
* A failed operating point falls back to a transient one, which can leave the
* reference off or its loop unsettled. Measure only a running reference whose
* amplifier inputs agree within 1 mV.
op
let vref_op = v(vref)
let loop_error_mv = 1e3*abs(v(xdut.na) - v(xdut.nb))
echo "vref_op = $&vref_op"
echo "loop_error_mv = $&loop_error_mv"
if vref_op > 0.5 and loop_error_mv < 1
  ac dec 10 1 10meg
  let rejection = -vdb(vref)
  meas ac psrr_100hz find rejection at=100
  meas ac psrr_1khz find rejection at=1k
  meas ac psrr_10khz find rejection at=10k
  wrdata psrr.dat rejection

  alter @vsup[acmag] = 0
  alter @inb[acmag] = 1
  ac lin 1 10 10
  let from_nb = mag(v(vref))
  alter @inb[acmag] = 0
  alter @ivref[acmag] = 1
  ac lin 1 10 10
  let leg2_to_leg3_gain = ac2.from_nb/mag(v(vref))
  echo "leg2_to_leg3_gain = $&leg2_to_leg3_gain"
else
  echo "operating point has VREF at $&vref_op V and na - nb at $&loop_error_mv mV: the reference is not running, nothing measured"
end
.endc
.end
