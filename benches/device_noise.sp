Kit device noise checks for the switches and poly resistors of Gamlow
* A fully-on switch must give its channel's thermal noise 4kT/gds, not a
* negative one, and rppd must give 4kTR plus flicker noise under current.

* ngspice's .noise does not run with KLU, the solver that the sign-off
* configuration chooses for the long transients, so this deck keeps Sparse
.option sparse

Vg g 0 {vdd}
Vin in 0 0 ac 1
Xsw d g 0 0 sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Rprobe d in 1e12

* rppd near 10 kOhm, fed 1 uA
Ires 0 r 1u
Xres r 0 0 rppd w=1u l=38u

* absolute temperature as a node voltage, for 4kT
Btemp kelvin 0 V = temper + 273.15

.control
op
let gds = @n.xsw.nsg13_hv_nmos[gds]
let kt4 = 4*1.380649e-23*v(kelvin)
let r_dc = v(r)/1u
noise v(d) vin lin 2 1k 2k
let switch_noise_ratio = noise1.onoise_spectrum[0]^2/(op1.kt4/op1.gds)
echo "switch_noise_ratio = $&switch_noise_ratio"
noise v(r) vin dec 10 1 100k
let n = length(noise3.onoise_spectrum)
let rppd_thermal_ratio = noise3.onoise_spectrum[n-1]^2/(op1.kt4*op1.r_dc)
let rppd_flicker_1hz_ratio = noise3.onoise_spectrum[0]^2/(op1.kt4*op1.r_dc)
echo "rppd_thermal_ratio = $&rppd_thermal_ratio"
echo "rppd_flicker_1hz_ratio = $&rppd_flicker_1hz_ratio"
.endc
.end
