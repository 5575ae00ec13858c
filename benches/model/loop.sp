Gamlow model: amplifier offset and noise, mirror ratios and leg noise
.include ${header}
.include ${netlist}
.include ${root}/benches/model/loop_blocks.sp

* ngspice's .noise does not run with KLU, the solver that the sign-off
* configuration chooses for the long transients, so this deck keeps Sparse
.option sparse

Vdd vdd 0 ${vdd}
Vac ac_in 0 dc 0 ac 1

* The core's operating point over temperature, from the core bench
Bna na_bias 0 V = pwl(temper, ${na})
Bnb nb_bias 0 V = pwl(temper, ${nb})
Bvref vref_bias 0 V = pwl(temper, ${vref})
Biu iu_target 0 V = pwl(temper, ${iu})

Xblocks vdd na_bias nb_bias vref_bias iu_target ac_in loop_blocks
.param gate_guess=${gate_guess}
.nodeset v(xblocks.gate)=${gate_guess} v(xblocks.offset)=0

.control
set wr_singlescale
set wr_vecnames
* Swept first, so that the sweep does not start from another temperature's solution
dc temp -40 85 5
wrdata loop_temp.dat v(xblocks.offset) v(xblocks.leg1) v(xblocks.leg2) v(xblocks.leg3) v(xblocks.gate) v(xblocks.casc)
reset
dc temp ${temp} ${temp} 1
wrdata loop_op.dat v(xblocks.offset) v(xblocks.leg1) v(xblocks.leg2) v(xblocks.leg3) v(xblocks.gate) v(xblocks.casc)

* Amplifier noise referred to its input, to 1 MHz, the lowest chopping
* frequency, where the chopped estimate reads its white floor
noise v(xblocks.out, xblocks.gate) vac dec 20 0.1 1meg
setplot previous
wrdata amp_noise.dat inoise_spectrum

* Each leg's current noise, as a voltage on 100 Ohm
noise v(xblocks.na_m, na_bias) vac dec 20 0.1 10k
setplot previous
wrdata leg1_noise.dat onoise_spectrum
noise v(xblocks.nb_m, nb_bias) vac dec 20 0.1 10k
setplot previous
wrdata leg2_noise.dat onoise_spectrum
noise v(xblocks.vref_m, vref_bias) vac dec 20 0.1 10k
setplot previous
wrdata leg3_noise.dat onoise_spectrum
.endc
.end
