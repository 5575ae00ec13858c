* Gamlow error amplifier, two-stage Miller, resistor bias

.subckt gamlow_amp vdd vss inp inn out casc nbias en en_b in_straight in_cross out_straight out_cross

* Bias, 0.87 uA at tt
* W=4u L=10u unit: VSG about 1.05 V at tt, long L for matching
XB1 pbias pbias vdd vdd sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 10 x 218 kOhm rhigh sets (VDD - VSG) / RB
XRB0 pbias rb1 vss rhigh w=0.5u l=80u
XRB1 rb1 rb2 vss rhigh w=0.5u l=80u
XRB2 rb2 rb3 vss rhigh w=0.5u l=80u
XRB3 rb3 rb4 vss rhigh w=0.5u l=80u
XRB4 rb4 rb5 vss rhigh w=0.5u l=80u
XRB5 rb5 rb6 vss rhigh w=0.5u l=80u
XRB6 rb6 rb7 vss rhigh w=0.5u l=80u
XRB7 rb7 rb8 vss rhigh w=0.5u l=80u
XRB8 rb8 rb9 vss rhigh w=0.5u l=80u
XRB9 rb9 rbx vss rhigh w=0.5u l=80u
* string switch: 2/0.5 um, its drop is negligible against 2.2 MOhm
XBEN rbx en vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* PMOS sources off while disabled
XBOFF pbias en vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NMOS bias, one unit, L=20u as the load devices
XB2 nbias pbias vdd vdd sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XB3 nbias nbias vss vss sg13_hv_nmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBCL nbias en_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Cascode bias for the mirror, one unit
* W/L=0.025 in strong inversion moves casc down by about the mirror's
* degeneration drop: the units keep 95 mV of Vds - Vdsat at slow, where the
* bias current is least, and the leg 3 cascode 72 mV hot at 2.7 V
XCB1 casc casc vdd vdd sg13_hv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCB2 casc nbias vss vss sg13_hv_nmos w=4u l=20u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Tail from six bias units, for the slew of the first EN rise at slow: 5.2, 2.7
* and 8.8 uA at tt, slow and fast
XT0 tail pbias vdd vdd sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XT1 tail pbias vdd vdd sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XT2 tail pbias vdd vdd sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XT3 tail pbias vdd vdd sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XT4 tail pbias vdd vdd sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XT5 tail pbias vdd vdd sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Input chopper. Straight puts XP1's gate on inn and XP2's on inp, cross
* swaps them. Each input sees one switch of each phase, so the charge that
* the switches inject at every edge is the same on inn and inp.
* 0.5/0.5 um, the least charge we can draw: each edge's injection shows up as
* a residual offset that grows with fch, and 4/0.5 um switches moved the
* chopped VREF by 21 mV at CLK 2 MHz. 5.7 kOhm at slow (2.7 V gate, 0.95 V
* channel), so the two in the signal path add 12 nV/rtHz, about 60 nV/rtHz at
* VREF, and the pair's 2 pF of gate settles in about 50 ns of each half period.
XSI1 g1 in_straight inn vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSI2 g2 in_straight inp vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSI3 g1 in_cross inp vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSI4 g2 in_cross inn vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Input pair, bulk on the tail to drop the body effect at 0.7 V common mode
* W=80u L=7u: moderate inversion (gm/Id near 12 /V at tt), 560 um2 each,
* because its flicker noise reaches VREF about five times larger
XP1 d1 g1 tail tail sg13_hv_pmos w=80u l=7u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u
XP2 d2 g2 tail tail sg13_hv_pmos w=80u l=7u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u

* Load mirror, L=40u: its drain-current noise falls as 1/L, and W=24u keeps
* its gate drive low enough for the pair's drains at fast (W=12u left them
* 73 mV of Vds - Vdsat there). The noise does not grow with W at fixed current.
* Each load shares its drain with one side of the pair, so the output chopper
* moves both together and the diode is whichever load sits on n1.
XL1 d1 n1 vss vss sg13_hv_nmos w=24u l=40u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XL2 d2 n1 vss vss sg13_hv_nmos w=24u l=40u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u

* Output chopper. Straight puts d1 on n1 and d2 on o1, cross swaps them, so the
* side whose gate is on inp always drives o1 and the loop keeps its sign.
* n1 and o1 carry no DC current, so these switches drop nothing.
* 0.5/0.5 um as the input switches, for the charge they put on o1. Their
* 5.7 kOhm at slow is small against the diode's 1/gm.
XSO1 d1 out_straight n1 vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSO2 d2 out_straight o1 vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSO3 d1 out_cross o1 vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSO4 d2 out_cross n1 vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Second stage from eight bias units (6.9 uA at tt), so it lifts the mirror
* gates fast enough after start-up. W/L is 8/3 of the load's at 8/3 of its current, so no
* systematic offset. Two halves of 16u, so that no N+ lies more than 20 um from
* a substrate tie.
XS1A out o1 vss vss sg13_hv_nmos w=16u l=20u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XS1B out o1 vss vss sg13_hv_nmos w=16u l=20u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XS2 out pbias vdd vdd sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS3 out pbias vdd vdd sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS4 out pbias vdd vdd sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS5 out pbias vdd vdd sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS6 out pbias vdd vdd sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS7 out pbias vdd vdd sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS8 out pbias vdd vdd sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS9 out pbias vdd vdd sg13_hv_pmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Miller compensation, 5 pF. The 80 kOhm nulling resistor, well above 1/gm of
* the second stage, puts a left-half-plane zero above crossover.
XCC out cz cap_cmim w=57.7u l=57.7u
XRZ cz o1 vss rppd w=1u l=307u

* Supply feedforward. Above the amplifier's first pole the Miller loop holds out to
* VSS, while the mirror needs its gates to follow VDD. A copy of CC from the
* buffered enable (VDD while on) into the load diode injects CC dVDD/dt, which
* the load mirror takes out of o1, so out moves with VDD. The top plate is on
* en, not vdd, so that CF is discharged while off. RF (20 kOhm) softens the kick
* into n1 at the EN edge; a longer one lets the feedforward run on after a
* supply ramp stops, and VREF dips.
XRF en cft vss rppd w=1u l=76.75u
XCF cft n1 cap_cmim w=57.7u l=57.7u

* Clamps while disabled, small as they carry no DC current. The Miller
* capacitor would otherwise lift o1 when the mirror gates are parked at vdd,
* and leave the second stage on.
XCL1 o1 en_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCL2 n1 en_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The EN fall pulls the tail down by over a volt, and through the pair's gate and
* well capacitance it would take na and nb below VSS, where the bipolars'
* collector junctions conduct. These hold the inputs at VSS instead.
XCL3 inn en_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCL4 inp en_b vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends gamlow_amp
