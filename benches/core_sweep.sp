Gamlow bipolar core over temperature with an ideal loop
* Sets R2/R1 and Ra/Rb before the amplifier exists. The bench stands in for
* the mirror and amplifier with ideal currents: a copy of R1 gives 1/R1(T), and
* copies of Q1 and Q2 at 4:1 give their own delta VBE, so the unit current is
* delta VBE / R1 as the closed loop would set it.
.include $ROOT/cells/gamlow.sp

Vr r1copy 0 1
XR1copy_0 r1copy r1copy_1 0 rppd w=1u l=17u
XR1copy_1 r1copy_1 r1copy_2 0 rppd w=1u l=17u
XR1copy_2 r1copy_2 r1copy_3 0 rppd w=1u l=17u
XR1copy_3 r1copy_3 0 0 rppd w=1u l=17u

* PTAT first guess, 4 units into the Q1 copy and 1 unit into the Q2 copy.
* Eight Nx=4 instances have the emitter area of Q2's 32 Nx=1 instances.
Bq1 0 qa I = 4*1.018*8.617333e-5*(temper+273.15)*ln(32)*(-i(Vr))
Bq2 0 qb I = 1.018*8.617333e-5*(temper+273.15)*ln(32)*(-i(Vr))
XQA0 qa qa 0 0 npn13G2 Nx=1 selft=0
XQA1 qa qa 0 0 npn13G2 Nx=1 selft=0
XQA2 qa qa 0 0 npn13G2 Nx=1 selft=0
XQA3 qa qa 0 0 npn13G2 Nx=1 selft=0
XQB0 qb qb 0 0 npn13G2 Nx=4 selft=0
XQB1 qb qb 0 0 npn13G2 Nx=4 selft=0
XQB2 qb qb 0 0 npn13G2 Nx=4 selft=0
XQB3 qb qb 0 0 npn13G2 Nx=4 selft=0
XQB4 qb qb 0 0 npn13G2 Nx=4 selft=0
XQB5 qb qb 0 0 npn13G2 Nx=4 selft=0
XQB6 qb qb 0 0 npn13G2 Nx=4 selft=0
XQB7 qb qb 0 0 npn13G2 Nx=4 selft=0

* Unit current into each leg of the core
Vhi hi 0 5
B1 hi na I = 4*(v(qa)-v(qb))*(-i(Vr))
B2 hi nb I = (v(qa)-v(qb))*(-i(Vr))
B3 hi vref I = (v(qa)-v(qb))*(-i(Vr))
Xcore na nb r2 0 gamlow_core
* The trim string at code 0, from bottom to the middle tap, as two core segments
XR2trim_0 vref r2trim 0 rppd w=1u l=17u
XR2trim_1 r2trim r2 0 rppd w=1u l=17u

.control
set wr_singlescale
set wr_vecnames
dc temp -40 85 2.5
wrdata tempco.dat v(vref)
let vbe3 = v(xcore.n3)
let offset = (v(na) - v(nb))*1e3
meas dc vbe3_27c find vbe3 at=27
meas dc vref_27c find v(vref) at=27
meas dc na_nb_27c_mv find offset at=27
.endc
.end
