Gamlow VREF over temperature
.include $ROOT/cells/gamlow.sp

Vsup sup 0 {vdd}
Rsup sup vdd 10
Ren vdd en 10k

Xdut vdd 0 en vref gamlow
* ADC reference input, 5 pF
Xload vref 0 cap_cmim w=57.7u l=57.7u

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(xdut.xcore.n2) v(xdut.xcore.b3)
dc temp -40 85 2.5
wrdata tempco.dat v(vref)

* Q2 and Q3 instances against the model card's fitted VBE range
let vbe_q2 = v(xdut.xcore.n2)
let vbe_q3 = v(xdut.xcore.b3)
meas dc vbe_q2_27c find vbe_q2 at=27.5
meas dc vbe_q2_85c find vbe_q2 at=85
meas dc vbe_q3_27c find vbe_q3 at=27.5
meas dc vbe_q3_85c find vbe_q3 at=85
.endc
.end
