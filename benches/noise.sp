Gamlow output noise
.include $ROOT/cells/gamlow.sp

Vsup sup 0 {vdd} ac 1
Rsup sup vdd 10
Ren vdd en 10k

Xdut vdd 0 en vref gamlow
* Starting guess for the enable buffer, the mirror gates and the core.
* Without it gmin stepping stalls in the inverters and the loop at slow.
.nodeset v(xdut.on)={vdd} v(xdut.off)=0 v(xdut.gate)={vdd-1.3} v(xdut.na)=0.75 v(xdut.nb)=0.75 v(vref)=1.17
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
  noise v(vref) vsup dec 20 0.1 10k
  setplot noise1
  wrdata noise.dat onoise_spectrum
else
  echo "operating point has VREF at $&vref_op V and na - nb at $&loop_error_mv mV: the reference is not running, nothing measured"
end
.endc
.end
