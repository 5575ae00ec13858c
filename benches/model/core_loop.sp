* Gamlow model: the bipolar core with an ideal loop
* An ideal amplifier and mirror feed legs 4:1:1 of a unit current (v(iu) in uA)
* that holds na at nb. The floor of 0.1 uA keeps the loop off the zero-current
* state. The set point passes a filter of about 1e-10 Hz, so the currents stay
* fixed in .noise and the core's own noise is seen open-loop.
* The trim string sits at code 000000 above R2, as in the top, so VREF is its
* middle tap and leg 3 feeds the string's top.
.subckt core_loop na nb vref top vdd
Bloop iu_set 0 V = max(1e8*(v(na) - v(nb)), 0.1)
Rhold iu_set iu 1e9 noisy=0
Chold iu 0 1
Vhigh high 0 5
Bleg1 high na I = 4u*v(iu)
Bleg2 high nb I = 1u*v(iu)
Bleg3 high top I = 1u*v(iu)
Xcore na nb r2 0 gamlow_core
Xtrim vdd 0 0 0 0 0 0 0 top r2 vref gamlow_trim
.ends core_loop
