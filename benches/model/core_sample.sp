Gamlow model: one mismatch sample of the bipolar core
.include ${header}
.include ${netlist}

* Legs 4:1:1 of the unit current that the ideal loop found at this corner
Xcore na nb r2 0 gamlow_core
Xtrim vdd 0 0 0 0 0 0 0 top r2 vref gamlow_trim
Vdd vdd 0 ${vdd}
I1 0 na ${leg1}
I2 0 nb ${leg2}
I3 0 top ${leg3}

.control
set wr_singlescale
set wr_vecnames
dc temp ${temp} ${temp} 1
wrdata core_sample.dat v(na) v(nb) v(vref) v(xcore.n2) v(xcore.n3) v(xcore.b3)
.endc
.end
