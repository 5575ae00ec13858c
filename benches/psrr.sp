Gamlow supply rejection
.include $ROOT/cells/gamlow.sp

Vsup sup 0 {vdd} ac 1
Rsup sup vdd 10
Ren vdd en 10k

Xdut vdd 0 en vref gamlow
* ADC reference input, 5 pF
Xload vref 0 cap_cmim w=57.7u l=57.7u

.control
* A failed operating point falls back to a transient one, which can leave the
* reference off. Measure only a running reference.
op
let vref_op = v(vref)
echo "vref_op = $&vref_op"
if vref_op > 1.0
  ac dec 10 1 10meg
  let rejection = -vdb(vref)
  meas ac psrr_100hz find rejection at=100
  meas ac psrr_10khz find rejection at=10k
else
  echo "operating point has VREF at $&vref_op V: the reference is not running, nothing measured"
end
.endc
.end
