Gamlow supply rejection
.include $ROOT/cells/gamlow.sp

Vsup sup 0 {vdd} ac 1
Rsup sup vdd 10
Ren vdd en 10k

Xdut vdd 0 en vref gamlow

* Small-signal current injection into leg 2 (nb) and leg 3 (VREF), for the
* gain of each leg's current error to VREF
Inb 0 xdut.nb dc 0 ac 0
Ivref 0 vref dc 0 ac 0
* ADC reference input, 5 pF
Xload vref 0 cap_cmim w=57.7u l=57.7u

.control
* A failed operating point falls back to a transient one, which can leave the
* reference off. Measure only a running reference.
op
let vref_op = v(vref)
echo "vref_op = $&vref_op"
if vref_op > 0.5
  ac dec 10 1 10meg
  let rejection = -vdb(vref)
  meas ac psrr_100hz find rejection at=100
  meas ac psrr_10khz find rejection at=10k

  alter @vsup[acmag] = 0
  alter @inb[acmag] = 1
  ac lin 1 10 10
  let from_nb = mag(v(vref))
  alter @inb[acmag] = 0
  alter @ivref[acmag] = 1
  ac lin 1 10 10
  let leg2_to_leg3_gain = mag(v(vref))/ac2.from_nb
  let leg2_to_leg3_gain = 1/leg2_to_leg3_gain
  echo "leg2_to_leg3_gain = $&leg2_to_leg3_gain"
else
  echo "operating point has VREF at $&vref_op V: the reference is not running, nothing measured"
end
.endc
.end
