Gamlow VREF over temperature
.include $ROOT/cells/gamlow.sp

Vsup sup 0 {vdd}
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
