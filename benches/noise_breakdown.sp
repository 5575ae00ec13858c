Gamlow output noise by device group at 100 Hz, on the schematic
* Device names exist only in the schematic, so this design bench runs with
* --schematic (make noise-breakdown) and no row uses it.
.include $ROOT/cells/gamlow.sp

* ngspice's .noise does not run with KLU, the solver that the sign-off
* configuration chooses for the long transients, so this deck keeps Sparse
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
* ADC reference input, 5 pF
Xload vref 0 cap_cmim w=57.7u l=57.7u

.control
* A failed operating point falls back to a transient one, which can leave the
* reference off or its loop unsettled. Measure only a running reference whose
* amplifier inputs agree within 1 mV.
op
let vref_op = v(vref)
let loop_error_mv = 1e3*abs(v(xdut.na) - v(xdut.nb))
echo "vref_op = $&vref_op"
echo "loop_error_mv = $&loop_error_mv"
if vref_op > 0.5 and loop_error_mv < 1
  noise v(vref) vsup dec 1 100 100 1
  setplot noise1
  * Contributions in uV/rtHz at VREF
  let leg1_uv = 1e6*sqrt(onoise_n.xdut.xmirror.xm1a.nsg13_hv_pmos^2 + onoise_n.xdut.xmirror.xm1b.nsg13_hv_pmos^2 + onoise_n.xdut.xmirror.xm1c.nsg13_hv_pmos^2 + onoise_n.xdut.xmirror.xm1d.nsg13_hv_pmos^2)
  let leg2_uv = 1e6*onoise_n.xdut.xmirror.xm2.nsg13_hv_pmos
  let leg3_uv = 1e6*onoise_n.xdut.xmirror.xm3.nsg13_hv_pmos
  let pair_uv = 1e6*sqrt(onoise_n.xdut.xamp.xp1.nsg13_hv_pmos^2 + onoise_n.xdut.xamp.xp2.nsg13_hv_pmos^2)
  let load_uv = 1e6*sqrt(onoise_n.xdut.xamp.xl1.nsg13_hv_nmos^2 + onoise_n.xdut.xamp.xl2.nsg13_hv_nmos^2)
  let r1_uv = 1e6*sqrt(onoise_n.xdut.xcore.xr1_0.nr1^2 + onoise_n.xdut.xcore.xr1_1.nr1^2 + onoise_n.xdut.xcore.xr1_2.nr1^2 + onoise_n.xdut.xcore.xr1_3.nr1^2)
  let leg2_to_leg3_power = (leg2_uv/leg3_uv)^2
  echo "noise_leg1_uv = $&leg1_uv"
  echo "noise_leg2_uv = $&leg2_uv"
  echo "noise_leg3_uv = $&leg3_uv"
  echo "noise_pair_uv = $&pair_uv"
  echo "noise_load_uv = $&load_uv"
  echo "noise_r1_uv = $&r1_uv"
  echo "leg2_to_leg3_power = $&leg2_to_leg3_power"
else
  echo "operating point has VREF at $&vref_op V and na - nb at $&loop_error_mv mV: the reference is not running, nothing measured"
end
.endc
.end
