Gamlow model: bipolar core with an ideal loop
.include ${header}
.include ${netlist}
.include ${root}/benches/model/core_loop.sp

* ngspice's .noise does not run with KLU, the solver that the sign-off
* configuration chooses for the long transients, so this deck keeps Sparse
.option sparse

Vdd vdd 0 ${vdd}
Xloop na nb vref top vdd core_loop
.nodeset v(na)=0.75 v(nb)=0.75 v(xloop.iu_set)=5 v(xloop.iu)=5

* Second core with Q3 off: 100 nA into VREF runs through R2, Ra and Rb alone,
* which gives Ra and Rb from the voltages at n3 and b3
Iprobe 0 vref_probe 100n
Xprobe 0 0 vref_probe 0 gamlow_core

* Noise input, not connected to the core
Vac ac_in 0 dc 0 ac 1
Rac ac_in 0 1k noisy=0

.control
set wr_singlescale
set wr_vecnames
* Swept first, down from the hot end. A sweep that starts from another
* analysis's solution 125 C away reads the rppd resistors up to 5% off, and one
* that starts cold has failed to converge.
dc temp 85 -40 -5
wrdata core_temp.dat v(xloop.iu) v(na) v(nb) v(vref) v(xloop.xcore.n2) v(xloop.xcore.n3) v(xloop.xcore.b3) v(xprobe.n3) v(xprobe.b3)
wrdata core_temp_top.dat v(top) v(xloop.r2)

* Operating point afresh at the corner's temperature
reset
dc temp ${temp} ${temp} 1
wrdata core_op.dat v(xloop.iu) v(na) v(nb) v(vref) v(xloop.xcore.n2) v(xloop.xcore.n3) v(xloop.xcore.b3) v(xprobe.n3) v(xprobe.b3)
wrdata core_op_top.dat v(top) v(xloop.r2)

* Noise at VREF with the leg currents fixed: R2, Ra, Rb and Q3
noise v(vref) vac dec 20 0.1 10k
setplot previous
wrdata core_vref_noise.dat onoise_spectrum

* Noise of nb - na with the leg currents fixed: R1, Q1 and Q2, which the loop
* sees in series with the amplifier's input
noise v(nb, na) vac dec 20 0.1 10k
setplot previous
wrdata core_input_noise.dat onoise_spectrum
.endc
.end
