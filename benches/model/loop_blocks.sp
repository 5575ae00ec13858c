* Gamlow model: amplifier and mirror around the core's operating point
* One copy of the two blocks with their bench. The core's node voltages and unit
* current come in as na_bias, nb_bias, vref_bias and iu_target (uA).
.subckt loop_blocks vdd na_bias nb_bias vref_bias iu_target ac_in

* Mirror, each leg into its core node through 100 Ohm. An ideal loop sets the
* gate so that leg 2 carries the unit current. Gate and set point pass a filter
* of about 1e-10 Hz, so the gate is held in .noise and each leg shows its own
* current noise.
Xmirror vdd gate casc na_m nb_m vref_m gamlow_mirror
Rs1 na_m na_bias 100 noisy=0
Rs2 nb_m nb_bias 100 noisy=0
Rs3 vref_m vref_bias 100 noisy=0
Bgate gate_set 0 V = v(gate_start) + 1e9*(v(leg2) - v(iu_target))*1e-6
Rgate gate_set gate 1e9 noisy=0
Cgate gate 0 1
Bleg1 leg1 0 V = 1e4*(v(na_m) - v(na_bias))
Bleg2 leg2 0 V = 1e4*(v(nb_m) - v(nb_bias))
Bleg3 leg3 0 V = 1e4*(v(vref_m) - v(vref_bias))
Vstart gate_start 0 {gate_guess}

* Amplifier with its output held at the gate voltage through 1 kOhm, the pair
* at na's voltage. A servo sets inp - inn so that no current flows out, which
* is the amplifier's offset in the loop. The servo is open in .noise, where
* the current into the hold gives the noise referred to the input.
* Choppers held straight
Xamp vdd 0 inp na_bias out casc nbias vdd 0 vdd 0 vdd 0 gamlow_amp
Rout out gate 1k noisy=0
Bin inp 0 V = v(na_bias) + v(offset) + v(ac_in)
Bservo offset_set 0 V = -1e3*(v(out) - v(gate))
Rservo offset_set offset 1e9 noisy=0
Cservo offset 0 1
.ends loop_blocks
