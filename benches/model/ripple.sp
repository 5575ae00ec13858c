Gamlow model: the amplifier's response to its chopped offset, loop open above DC
.include ${header}
.include ${netlist}

.option sparse

* The blocks as in the top, EN high, code 0, 5 pF on VREF. The amplifier's
* inputs follow nb and na through a filter of about 1e-10 Hz, so the loop sets
* the operating point and is open in .ac, where the input is driven alone.
Vdd vdd 0 ${vdd}
Ren vdd en 10k
Xload vref 0 cap_cmim w=57.7u l=57.7u
Xcore na nb r2 0 gamlow_core
Xmirror vdd gate casc na nb rtop gamlow_mirror
Xtrim vdd 0 0 0 0 0 0 0 rtop r2 vref gamlow_trim
* Choppers held straight
Xamp vdd 0 inp inn gate casc nbias on off vdd 0 vdd 0 gamlow_amp
Xstart vdd 0 gate na on nbias gamlow_startup
Xenable vdd 0 en on off gate vref gamlow_enable

Rholdp nb inp_dc 1e9 noisy=0
Choldp inp_dc 0 1
Rholdn na inn_dc 1e9 noisy=0
Choldn inn_dc 0 1
Vac ac_in 0 dc 0 ac 1
Binp inp 0 V = v(inp_dc) + v(ac_in)
Binn inn 0 V = v(inn_dc)

* Compensation capacitor of the amplifier's geometry, alone, for its value at
* this corner
Vcc cc_in 0 dc 0 ac 1
Xcc cc_in 0 cap_cmim w=${cc_w} l=${cc_l}

.nodeset v(on)=${vdd} v(off)=0 v(gate)=${gate_guess} v(na)=0.75 v(nb)=0.75 v(vref)=1.17
+ v(rtop)=1.21 v(r2)=1.13 v(inp_dc)=0.75 v(inn_dc)=0.75

.control
set wr_singlescale
set wr_vecnames
op
let vref_op = v(vref)
let loop_error_mv = 1e3*abs(v(na) - v(nb))
echo "vref_op = $$&vref_op"
echo "loop_error_mv = $$&loop_error_mv"
ac dec 20 1k 100meg
let gate_re = real(v(gate))
let gate_im = imag(v(gate))
let vref_re = real(v(vref))
let vref_im = imag(v(vref))
let fed_re = real(v(nb) - v(na))
let fed_im = imag(v(nb) - v(na))
let o1_re = real(v(xamp.o1))
let o1_im = imag(v(xamp.o1))
let cz_re = real(v(xamp.cz))
let cz_im = imag(v(xamp.cz))
let icc_re = real(-i(vcc))
let icc_im = imag(-i(vcc))
wrdata ripple_ac.dat gate_re gate_im vref_re vref_im fed_re fed_im o1_re o1_im cz_re cz_im icc_re icc_im
.endc
.end
