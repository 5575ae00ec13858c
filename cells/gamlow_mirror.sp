* Gamlow cascoded PMOS mirror, legs 4:1:1, source-degenerated

.subckt gamlow_mirror vdd gate casc na nb top

* Leg 1 (4 Iu into Q1)
* W=20u L=20u unit: 5 uA at 1.3 V gate drive, 400 um2 for low flicker noise and matching
* 51 kOhm rppd in each source (gm Rs about 0.8 at tt) divides the unit's current noise
* by about 1.8. Each is one 15-leg serpentine, because chains of straight segments
* made the model bench's operating point fail (no pivot).
XR1A vdd e1a vdd rppd w=1u l=12u b=14
XM1A s1a gate e1a vdd sg13_hv_pmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XR1B vdd e1b vdd rppd w=1u l=12u b=14
XM1B s1b gate e1b vdd sg13_hv_pmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XR1C vdd e1c vdd rppd w=1u l=12u b=14
XM1C s1c gate e1c vdd sg13_hv_pmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XR1D vdd e1d vdd rppd w=1u l=12u b=14
XM1D s1d gate e1d vdd sg13_hv_pmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* cascode: W/L=20 puts it in moderate inversion (gm/Id near 12 /V at tt), so
* its gate drive stays low
XC1A na casc s1a vdd sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XC1B na casc s1b vdd sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XC1C na casc s1c vdd sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XC1D na casc s1d vdd sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* Leg 2 (Iu into R1 and Q2)
XR2 vdd e2 vdd rppd w=1u l=12u b=14
XM2 s2 gate e2 vdd sg13_hv_pmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XC2 nb casc s2 vdd sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* Leg 3 (Iu into the trim string, R2 and Q3)
XR3 vdd e3 vdd rppd w=1u l=12u b=14
XM3 s3 gate e3 vdd sg13_hv_pmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XC3 top casc s3 vdd sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* Row dummies, each over a dummy resistor with its upper head open, because
* Magic gives a resistor with both heads on vdd no valid size
XMD1 vdd vdd vdd vdd sg13_hv_pmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMD2 vdd vdd vdd vdd sg13_hv_pmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XRD1 vdd dummy1 vdd rppd w=1u l=12u b=14
XRD2 vdd dummy2 vdd rppd w=1u l=12u b=14

.ends gamlow_mirror
