Gamlow loop gain, broken at the mirror gates
* A subcircuit cannot be cut from outside, so the blocks of gamlow are placed
* here as in cells/gamlow.sp, with the amplifier output on its own net aout.
* tests/test_netlists.py checks that the two stay alike. The blocks are their
* own extractions, without the top level's wiring.
.include $ROOT/cells/gamlow.sp

* Sparse: with KLU, the solver that the sign-off configuration chooses for
* the long transients, this deck's operating point at slow settled off the
* running point (VREF 1.1847 V, na - nb 1.4 mV); its analyses are short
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

* CHOP from chop (0 for the continuous-time amplifier, 1 for a stopped clock)
* and CLK held low, each through 10 kOhm. position starts the clock cell's
* divider in its straight (0) or cross (1) state, which CHOP high then keeps.
.param chop=0 position=0
.csparam wanted={position}
.csparam chopped={chop}
Vchop chop_src 0 {chop*vdd}
Rchop chop_src chop 10k
Vclk clk_src 0 0
Rclk clk_src clk 10k
.nodeset v(xclock.s1)={position*vdd} v(xclock.s2)={(1-position)*vdd}
+ v(xclock.d)={position*vdd} v(xclock.m1)={position*vdd} v(xclock.m2)={(1-position)*vdd}
+ v(xclock.chop_on)={chop*vdd} v(xclock.chop_b)={(1-chop)*vdd} v(xclock.g)={vdd} v(xclock.ck)=0 v(xclock.ckb)={vdd}

* ADC reference input, 5 pF
Xload vref 0 cap_cmim w=57.7u l=57.7u

Xcore na nb r2 0 gamlow_core
Xmirror vdd gate casc na nb rtop gamlow_mirror
Xtrim vdd 0 trim5 trim4 trim3 trim2 trim1 trim0 rtop r2 vref gamlow_trim
Xamp vdd 0 nb na aout casc nbias on off in_straight in_cross out_straight out_cross gamlow_amp
Xstart vdd 0 gate na on nbias gamlow_startup
Xenable vdd 0 en on off gate vref gamlow_enable
Xclock vdd 0 clk chop on in_straight in_cross out_straight out_cross gamlow_clock

* Starting guess for the enable buffer, the mirror gates, the core and the
* trim string's ends. Without it gmin stepping stalls in the inverters and the
* loop at slow, and the string, tied to VREF only through the tap tree, stalls
* it at the crossing of slow devices and 3.6 V. With the blocks extracted one by
* one, slow found no operating point until the amplifier's bias and inner nodes
* had guesses too.
.nodeset v(on)={vdd} v(off)=0 v(gate)={vdd-1.25} v(aout)={vdd-1.25} v(na)=0.75 v(nb)=0.75 v(vref)=1.17
+ v(rtop)=1.21 v(r2)=1.13 v(casc)={vdd-1.48} v(nbias)=0.88 v(xamp.pbias)={vdd-1.03}
+ v(xamp.tail)=1.62 v(xamp.n1)=0.87 v(xamp.o1)=0.87

* Probe: zero volts and zero amps at DC. One run injects a voltage in
* series, the other a current into the gate node (Middlebrook's double injection).
Vprobe aout gate dc 0 ac 1
Iprobe 0 gate dc 0 ac 0

.control
save v(aout) v(gate) v(vref) v(na) v(nb) v(vdd) v(in_cross) v(out_cross) i(vprobe)
* A failed operating point falls back to a transient one, which can leave the
* reference off or its loop unsettled. Measure only a running reference whose
* amplifier inputs agree within 1 mV.
* A stopped clock's divider keeps the state set above only if the operating
* point comes from ngspice's transient method alone
if chopped > 0.5
  optran 0 0 0 20n 20u 0
end
op
let vref_op = v(vref)
let loop_error_mv = 1e3*abs(v(na) - v(nb))
echo "vref_op = $&vref_op"
echo "loop_error_mv = $&loop_error_mv"
* and only with the choppers where the position puts them
let placed = abs(v(in_cross)/v(vdd) - wanted) lt 0.1 and abs(v(out_cross)/v(vdd) - wanted) lt 0.1
* The divider has flipped for some corners with 20 ns steps; one more try with 5 ns
if chopped > 0.5 and placed < 0.5
  optran 0 0 0 5n 20u 0
  op
  let vref_op = v(vref)
  let loop_error_mv = 1e3*abs(v(na) - v(nb))
  let placed = abs(v(in_cross)/v(vdd) - wanted) lt 0.1 and abs(v(out_cross)/v(vdd) - wanted) lt 0.1
  echo "retried the operating point with 5 ns steps"
end
if vref_op > 0.5 and loop_error_mv < 1 and placed
  ac dec 20 10 100meg
  let tv = -v(aout)/v(gate)
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 20 10 100meg
  let ti = -i(vprobe)/(i(vprobe) + 1)
  let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
  let tmag = mag(t)
  let tphase = cph(t)*180/pi
  meas ac loop_gain_10hz_db find vdb(t) at=10
  meas ac loop_phase_10hz find tphase at=10
  meas ac crossover_hz when tmag=1 fall=1
  meas ac crossover_phase find tphase when tmag=1 fall=1
  let phase_margin = 180 + crossover_phase
  echo "phase_margin = $&phase_margin"
else
  echo "operating point has VREF at $&vref_op V and na - nb at $&loop_error_mv mV, choppers wanted in position $&wanted: nothing measured"
end
.endc
.end
