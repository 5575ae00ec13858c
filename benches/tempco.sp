Gamlow VREF over temperature
.include $ROOT/cells/gamlow.sp

Vsup sup 0 {vdd}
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
* ADC reference input, 5 pF
Xload vref 0 cap_cmim w=57.7u l=57.7u

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(xdut.na) v(xdut.nb) v(xdut.xcore.n2) v(xdut.xcore.b3)
* Swept down from the hot end. At slow, the operating point at -40 C on the
* extraction once needed ngspice's transient fallback, which left the loop open.
dc temp 85 -40 -2.5

* Every point must be a running reference with its loop closed, or no
* sweep is written and the post fails
let loop_error_mv = 1e3*abs(v(xdut.na) - v(xdut.nb))
meas dc max_loop_error_mv max loop_error_mv
meas dc min_vref min v(vref)
if max_loop_error_mv < 1 and min_vref > 0.5
  wrdata tempco.dat v(vref)
else
  echo "a sweep point has na - nb at $&max_loop_error_mv mV or VREF at $&min_vref V: no sweep written"
end

* Q2 and Q3 instances against the model card's fitted VBE range
let vbe_q2 = v(xdut.xcore.n2)
let vbe_q3 = v(xdut.xcore.b3)
meas dc vbe_q2_27c find vbe_q2 at=27
meas dc vbe_q2_85c find vbe_q2 at=85
meas dc vbe_q3_27c find vbe_q3 at=27
meas dc vbe_q3_85c find vbe_q3 at=85
.endc
.end
