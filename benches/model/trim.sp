Gamlow model: the trim string at its two end codes and at 000000
.include ${header}
.include ${netlist}

* Each copy carries the unit current from its top to a bottom held at R2's
* head, and its VREF reads the selected tap. TRIM5 is the sign bit, inverted
* inside: 100000 is code -32, 000000 code 0 and 011111 code +31.
Vdd vdd 0 ${vdd}
Vbottom bottom 0 ${bottom}
Xlow vdd 0 vdd 0 0 0 0 0 top_low bottom tap_low gamlow_trim
Xmid vdd 0 0 0 0 0 0 0 top_mid bottom tap_mid gamlow_trim
Xhigh vdd 0 0 vdd vdd vdd vdd vdd top_high bottom tap_high gamlow_trim
Ilow 0 top_low ${iu}
Imid 0 top_mid ${iu}
Ihigh 0 top_high ${iu}

.control
set wr_singlescale
set wr_vecnames
dc temp ${temp} ${temp} 1
wrdata trim.dat v(tap_low) v(tap_mid) v(tap_high) v(bottom)
.endc
.end
