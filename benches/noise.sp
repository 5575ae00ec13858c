Gamlow output noise
.include $ROOT/cells/gamlow.sp

Vsup sup 0 {vdd} ac 1
Rsup sup vdd 10
Ren vdd en 10k

Xdut vdd 0 en vref gamlow
* ADC reference input, 5 pF
Xload vref 0 cap_cmim w=57.7u l=57.7u

.control
set wr_singlescale
set wr_vecnames
* A failed operating point falls back to a transient one, which can leave the
* reference off. Measure only a running reference.
op
let vref_op = v(vref)
echo "vref_op = $&vref_op"
if vref_op > 1.0
  noise v(vref) vsup dec 20 0.1 10k
  setplot noise1
  wrdata noise.dat onoise_spectrum
else
  echo "operating point has VREF at $&vref_op V: the reference is not running, nothing measured"
end
.endc
.end
