* Gamlow cascoded PMOS mirror, legs 4:1:1

.subckt gamlow_mirror vdd gate casc na nb top

* Leg 1 (4 Iu into Q1)
* W=20u L=20u unit: 5 uA at 1.3 V gate drive, 400 um2 for low flicker noise and matching
XM1A s1a gate vdd vdd sg13_hv_pmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM1B s1b gate vdd vdd sg13_hv_pmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM1C s1c gate vdd vdd sg13_hv_pmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM1D s1d gate vdd vdd sg13_hv_pmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* cascode: W/L=20 puts it in moderate inversion (gm/Id near 12 /V at tt), so
* its gate drive stays low
XC1A na casc s1a vdd sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XC1B na casc s1b vdd sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XC1C na casc s1c vdd sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XC1D na casc s1d vdd sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* Leg 2 (Iu into R1 and Q2)
XM2 s2 gate vdd vdd sg13_hv_pmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XC2 nb casc s2 vdd sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* Leg 3 (Iu into the trim string, R2 and Q3)
XM3 s3 gate vdd vdd sg13_hv_pmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XC3 top casc s3 vdd sg13_hv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* Row dummies
XMD1 vdd vdd vdd vdd sg13_hv_pmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMD2 vdd vdd vdd vdd sg13_hv_pmos w=20u l=20u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

.ends gamlow_mirror
