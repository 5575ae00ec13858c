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
save v(vref)
dc temp -40 85 2.5
wrdata tempco.dat v(vref)
.endc
.end
