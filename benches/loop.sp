Gamlow loop gain, broken at the mirror gates
* A subcircuit cannot be cut from outside, so the blocks of gamlow are placed
* here as in cells/gamlow.sp, with the amplifier output on its own net aout.
* tests/test_netlists.py checks that the two stay alike. The blocks are their
* own extractions, without the top level's wiring.
.include $ROOT/cells/gamlow.sp

Vsup sup 0 {vdd}
Rsup sup vdd 10
Ren vdd en 10k
* ADC reference input, 5 pF
Xload vref 0 cap_cmim w=57.7u l=57.7u

Xcore na nb vref 0 gamlow_core
Xmirror vdd gate casc na nb vref gamlow_mirror
Xamp vdd 0 nb na aout casc nbias on off gamlow_amp
Xstart vdd 0 gate na on nbias gamlow_startup
Xenable vdd 0 en on off gate vref gamlow_enable

* Starting guess for the enable buffer, the mirror gates and the core.
* Without it gmin stepping stalls in the inverters and the loop at slow.
.nodeset v(on)={vdd} v(off)=0 v(gate)={vdd-1.3} v(na)=0.75 v(nb)=0.75 v(vref)=1.17

* Probe: zero volts and zero amps at DC. One run injects a voltage in
* series, the other a current into the gate node (Middlebrook's double injection).
Vprobe aout gate dc 0 ac 1
Iprobe 0 gate dc 0 ac 0

.control
save v(aout) v(gate) v(vref) v(na) v(nb) i(vprobe)
* A failed operating point falls back to a transient one, which can leave the
* reference off or its loop unsettled. Measure only a running reference whose
* amplifier inputs agree within 1 mV.
op
let vref_op = v(vref)
let loop_error_mv = 1e3*abs(v(na) - v(nb))
echo "vref_op = $&vref_op"
echo "loop_error_mv = $&loop_error_mv"
if vref_op > 0.5 and loop_error_mv < 1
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
  echo "operating point has VREF at $&vref_op V and na - nb at $&loop_error_mv mV: the reference is not running, nothing measured"
end
.endc
.end
