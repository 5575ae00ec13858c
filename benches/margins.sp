Gamlow saturation margins at the operating point, on the schematic
* Device names exist only in the schematic, so this design bench runs with
* --schematic (make margins) and no row uses it.
.include $ROOT/cells/gamlow.sp

* Sparse, the solver of the runs that made the margins table in the design notes
.option sparse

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
* Margins mean nothing on a fallback operating point, so check the loop first
op
let vref_op = v(vref)
let loop_error_mv = 1e3*abs(v(xdut.na) - v(xdut.nb))
echo "vref_op = $&vref_op"
echo "loop_error_mv = $&loop_error_mv"
if vref_op > 0.5 and loop_error_mv < 1
  * Vds - Vdsat in mV, both from the model's operating point
  * Mirror units
  let margin = 1e3*(@n.xdut.xmirror.xm1a.nsg13_hv_pmos[vds] - @n.xdut.xmirror.xm1a.nsg13_hv_pmos[vdss])
  echo "margin_xm1a_mv = $&margin"
  let margin = 1e3*(@n.xdut.xmirror.xm1b.nsg13_hv_pmos[vds] - @n.xdut.xmirror.xm1b.nsg13_hv_pmos[vdss])
  echo "margin_xm1b_mv = $&margin"
  let margin = 1e3*(@n.xdut.xmirror.xm1c.nsg13_hv_pmos[vds] - @n.xdut.xmirror.xm1c.nsg13_hv_pmos[vdss])
  echo "margin_xm1c_mv = $&margin"
  let margin = 1e3*(@n.xdut.xmirror.xm1d.nsg13_hv_pmos[vds] - @n.xdut.xmirror.xm1d.nsg13_hv_pmos[vdss])
  echo "margin_xm1d_mv = $&margin"
  let margin = 1e3*(@n.xdut.xmirror.xm2.nsg13_hv_pmos[vds] - @n.xdut.xmirror.xm2.nsg13_hv_pmos[vdss])
  echo "margin_xm2_mv = $&margin"
  let margin = 1e3*(@n.xdut.xmirror.xm3.nsg13_hv_pmos[vds] - @n.xdut.xmirror.xm3.nsg13_hv_pmos[vdss])
  echo "margin_xm3_mv = $&margin"

  * Cascodes
  let margin = 1e3*(@n.xdut.xmirror.xc1a.nsg13_hv_pmos[vds] - @n.xdut.xmirror.xc1a.nsg13_hv_pmos[vdss])
  echo "margin_xc1a_mv = $&margin"
  let margin = 1e3*(@n.xdut.xmirror.xc1b.nsg13_hv_pmos[vds] - @n.xdut.xmirror.xc1b.nsg13_hv_pmos[vdss])
  echo "margin_xc1b_mv = $&margin"
  let margin = 1e3*(@n.xdut.xmirror.xc1c.nsg13_hv_pmos[vds] - @n.xdut.xmirror.xc1c.nsg13_hv_pmos[vdss])
  echo "margin_xc1c_mv = $&margin"
  let margin = 1e3*(@n.xdut.xmirror.xc1d.nsg13_hv_pmos[vds] - @n.xdut.xmirror.xc1d.nsg13_hv_pmos[vdss])
  echo "margin_xc1d_mv = $&margin"
  let margin = 1e3*(@n.xdut.xmirror.xc2.nsg13_hv_pmos[vds] - @n.xdut.xmirror.xc2.nsg13_hv_pmos[vdss])
  echo "margin_xc2_mv = $&margin"
  let margin = 1e3*(@n.xdut.xmirror.xc3.nsg13_hv_pmos[vds] - @n.xdut.xmirror.xc3.nsg13_hv_pmos[vdss])
  echo "margin_xc3_mv = $&margin"

  * Input pair
  let margin = 1e3*(@n.xdut.xamp.xp1.nsg13_hv_pmos[vds] - @n.xdut.xamp.xp1.nsg13_hv_pmos[vdss])
  echo "margin_xp1_mv = $&margin"
  let margin = 1e3*(@n.xdut.xamp.xp2.nsg13_hv_pmos[vds] - @n.xdut.xamp.xp2.nsg13_hv_pmos[vdss])
  echo "margin_xp2_mv = $&margin"

  * Tail
  let margin = 1e3*(@n.xdut.xamp.xt0.nsg13_hv_pmos[vds] - @n.xdut.xamp.xt0.nsg13_hv_pmos[vdss])
  echo "margin_xt0_mv = $&margin"
  let margin = 1e3*(@n.xdut.xamp.xt1.nsg13_hv_pmos[vds] - @n.xdut.xamp.xt1.nsg13_hv_pmos[vdss])
  echo "margin_xt1_mv = $&margin"
  let margin = 1e3*(@n.xdut.xamp.xt2.nsg13_hv_pmos[vds] - @n.xdut.xamp.xt2.nsg13_hv_pmos[vdss])
  echo "margin_xt2_mv = $&margin"
  let margin = 1e3*(@n.xdut.xamp.xt3.nsg13_hv_pmos[vds] - @n.xdut.xamp.xt3.nsg13_hv_pmos[vdss])
  echo "margin_xt3_mv = $&margin"
  let margin = 1e3*(@n.xdut.xamp.xt4.nsg13_hv_pmos[vds] - @n.xdut.xamp.xt4.nsg13_hv_pmos[vdss])
  echo "margin_xt4_mv = $&margin"
  let margin = 1e3*(@n.xdut.xamp.xt5.nsg13_hv_pmos[vds] - @n.xdut.xamp.xt5.nsg13_hv_pmos[vdss])
  echo "margin_xt5_mv = $&margin"

  * Load mirror
  let margin = 1e3*(@n.xdut.xamp.xl1.nsg13_hv_nmos[vds] - @n.xdut.xamp.xl1.nsg13_hv_nmos[vdss])
  echo "margin_xl1_mv = $&margin"
  let margin = 1e3*(@n.xdut.xamp.xl2.nsg13_hv_nmos[vds] - @n.xdut.xamp.xl2.nsg13_hv_nmos[vdss])
  echo "margin_xl2_mv = $&margin"

  * Second stage
  let margin = 1e3*(@n.xdut.xamp.xs1a.nsg13_hv_nmos[vds] - @n.xdut.xamp.xs1a.nsg13_hv_nmos[vdss])
  echo "margin_xs1a_mv = $&margin"
  let margin = 1e3*(@n.xdut.xamp.xs1b.nsg13_hv_nmos[vds] - @n.xdut.xamp.xs1b.nsg13_hv_nmos[vdss])
  echo "margin_xs1b_mv = $&margin"
  let margin = 1e3*(@n.xdut.xamp.xs2.nsg13_hv_pmos[vds] - @n.xdut.xamp.xs2.nsg13_hv_pmos[vdss])
  echo "margin_xs2_mv = $&margin"
  let margin = 1e3*(@n.xdut.xamp.xs3.nsg13_hv_pmos[vds] - @n.xdut.xamp.xs3.nsg13_hv_pmos[vdss])
  echo "margin_xs3_mv = $&margin"
  let margin = 1e3*(@n.xdut.xamp.xs4.nsg13_hv_pmos[vds] - @n.xdut.xamp.xs4.nsg13_hv_pmos[vdss])
  echo "margin_xs4_mv = $&margin"
  let margin = 1e3*(@n.xdut.xamp.xs5.nsg13_hv_pmos[vds] - @n.xdut.xamp.xs5.nsg13_hv_pmos[vdss])
  echo "margin_xs5_mv = $&margin"
  let margin = 1e3*(@n.xdut.xamp.xs6.nsg13_hv_pmos[vds] - @n.xdut.xamp.xs6.nsg13_hv_pmos[vdss])
  echo "margin_xs6_mv = $&margin"
  let margin = 1e3*(@n.xdut.xamp.xs7.nsg13_hv_pmos[vds] - @n.xdut.xamp.xs7.nsg13_hv_pmos[vdss])
  echo "margin_xs7_mv = $&margin"
  let margin = 1e3*(@n.xdut.xamp.xs8.nsg13_hv_pmos[vds] - @n.xdut.xamp.xs8.nsg13_hv_pmos[vdss])
  echo "margin_xs8_mv = $&margin"
  let margin = 1e3*(@n.xdut.xamp.xs9.nsg13_hv_pmos[vds] - @n.xdut.xamp.xs9.nsg13_hv_pmos[vdss])
  echo "margin_xs9_mv = $&margin"

  * Bias current sources
  let margin = 1e3*(@n.xdut.xamp.xb2.nsg13_hv_pmos[vds] - @n.xdut.xamp.xb2.nsg13_hv_pmos[vdss])
  echo "margin_xb2_mv = $&margin"
  let margin = 1e3*(@n.xdut.xamp.xcb2.nsg13_hv_nmos[vds] - @n.xdut.xamp.xcb2.nsg13_hv_nmos[vdss])
  echo "margin_xcb2_mv = $&margin"
  * Operating point behind the cell comments
  let gmid = @n.xdut.xmirror.xm2.nsg13_hv_pmos[gm]/@n.xdut.xmirror.xm2.nsg13_hv_pmos[ids]
  echo "gm_id_xm2 = $&gmid"
  let gmid = @n.xdut.xmirror.xc2.nsg13_hv_pmos[gm]/@n.xdut.xmirror.xc2.nsg13_hv_pmos[ids]
  echo "gm_id_xc2 = $&gmid"
  let gmid = @n.xdut.xamp.xp1.nsg13_hv_pmos[gm]/@n.xdut.xamp.xp1.nsg13_hv_pmos[ids]
  echo "gm_id_xp1 = $&gmid"
  let vsg = @n.xdut.xamp.xb1.nsg13_hv_pmos[vgs]
  echo "vsg_xb1 = $&vsg"
  let tail_ua = 1e6*(@n.xdut.xamp.xt0.nsg13_hv_pmos[ids] + @n.xdut.xamp.xt1.nsg13_hv_pmos[ids] + @n.xdut.xamp.xt2.nsg13_hv_pmos[ids] + @n.xdut.xamp.xt3.nsg13_hv_pmos[ids] + @n.xdut.xamp.xt4.nsg13_hv_pmos[ids] + @n.xdut.xamp.xt5.nsg13_hv_pmos[ids])
  echo "tail_ua = $&tail_ua"
  let unit_ua = 1e6*@n.xdut.xmirror.xm2.nsg13_hv_pmos[ids]
  echo "unit_ua = $&unit_ua"
  let bias_ua = 1e6*@n.xdut.xamp.xb1.nsg13_hv_pmos[ids]
  echo "bias_ua = $&bias_ua"
  let second_stage_ua = 2e6*@n.xdut.xamp.xs1a.nsg13_hv_nmos[ids]
  echo "second_stage_ua = $&second_stage_ua"
else
  echo "operating point has VREF at $&vref_op V and na - nb at $&loop_error_mv mV: the reference is not running, nothing measured"
end
.endc
.end
