Gamlow design notes
===================

These notes keep what went wrong while the first transistor-level circuit was
built, why, and what we changed. Figures are from the schematic, run with
``signoff sim`` at one corner unless a note says otherwise.

Until commit 3c5de67 the top netlist carried estimated wire loads (the ``Cw_``
capacitors in cells/gamlow.sp), so the schematic figures of the notes up to the
one on kit device noise include them. They left cells/gamlow.sp in commit
86acd74, which also brought the supply feedforward, so the variant table of the
note on start-up overshoot may mix runs with and without them. Every schematic
run since has no wire loads. That holds for every later note and for the design
benches noise_breakdown, core_sweep, device_noise and margins, which run on the
schematic only. Wire capacitance is seen only in runs of the extracted layout.

Core sizing from the temperature sweep
--------------------------------------

Before the amplifier was sized we swept the bipolar core alone from -40 to
85 C with an ideal loop (bench core_sweep, ``make core-sweep``). The bench
sets the unit current to the delta VBE of a Q1 and Q2 copy divided by a copy
of R1, which is what the closed loop does. A scan of Ra/Rb and R2/R1 on this
stimulus gave the following optimum box coefficients.

============  ==========  ============  ===============
k = 1+Ra/Rb   best R2/R1  VREF at 27 C  box (tt/slow/fast)
============  ==========  ============  ===============
1.000         3.98        1.034 V       7.5 / 7.7 / 7.2
1.0625        4.22        1.098 V       7.0 / 6.8 / 7.6
1.094         4.34        1.130 V       6.8 / 7.0 / 7.3
1.125         4.46        1.162 V       6.8 / 6.9 / 6.9
============  ==========  ============  ===============

We took k = 1.125 (Ra and Rb as 4 and 32 segments of 27 kOhm) and R2/R1 = 4.5
(18 and 4 segments of 4.44 kOhm), which puts VREF near the middle of the
1.10 to 1.25 V window. The box figure is steep in R2/R1: 4.25 or 4.75 instead
of 4.5 gives 35 to 100 ppm/C. With the integer ratio the core alone gives
13.4, 33.9 and 8.2 ppm/C at tt, slow and fast.

EN pin shorted to the buffered enable
-------------------------------------

The first top level named the buffered enable nets en and en_b. ngspice folds
case, so en was the EN pin itself, and the second inverter drove the pin
against the bench's 10 kOhm. The operating point then failed at 3.3 V and fell
back to a transient one with VREF at 0.945 V, which gave 25 dB of supply
rejection and a 4e10 ppm/C tempco, and the enable bench never started the
reference after a power-up with EN low. The buffered nets are now on and off.

Start-up pull-down and its enable
---------------------------------

The plan's start-up has a long-channel pull-down with its gate at VDD and takes
en_b. An sg13_hv NMOS of 0.45/20 um with its gate at 3.3 V carries about
10 uA, far more than a copy of the mirror current could overcome, and it would
never release. With en_b alone, three transistors also cannot hold the kick
off while disabled, because the sensing node then floats. The pull-down now
takes the amplifier's nbias (about 0.11 uA), and the kick transistor's source
is the buffered enable, so it cannot conduct while the reference is off. The
start-up ports are vdd vss gate na en nbias.

Enable settling at the slow corner
----------------------------------

With a 10 pF Miller capacitor and a 20 kOhm nulling resistor the phase margin
was 53 to 54 degrees, but the enable bench settled in 22.5 us at slow against
20 us. The amplifier slews on its tail current, which is 4 uA at tt and less at slow. The clamped
second-stage gate must rise by 1.1 V and the mirror gates fall by 1 V through
the Miller capacitor. We tried these variants at tt, slow and fast.

=====================================  =============  ==============  =========
Variant                                Phase margin   Enable, slow    Noise, tt
=====================================  =============  ==============  =========
10 pF, 20 kOhm (first cut)             53 to 54 deg   22.5 us         1.17
5 pF, mirror L 10 um, pair and load    10 deg at tt   38.8 us         0.91
larger
6 pF, mirror L 10 um                   40 deg         15.6 us         1.27
7 pF, 20 kOhm                          46 to 47 deg   18.2 us         1.17
7 pF, 60 kOhm                          59 deg         16.0 us         1.17
5 pF, 80 kOhm (kept)                   55 to 56 deg   14.0 us         1.17
=====================================  =============  ==============  =========

The kept variant has a 5 pF capacitor and an 80 kOhm nulling resistor, whose
left-half-plane zero near 400 kHz adds phase at the 110 to 220 kHz crossover.
Four of these variant runs at slow (loop bench, 6 and 7 pF) found a wrong
operating point, which led to the next note.

Operating point at the slow corner
----------------------------------

Benches that start from an operating point (tempco, noise, psrr, loop) sometimes
found no DC solution at slow. ngspice then falls back to a transient operating
point, which left na and nb 25 mV apart with VREF near 1.04 V, and the noise and
supply rejection read from it were meaningless. Each such bench now gives a
starting guess for the enable nets and the mirror gates, and measures nothing
unless VREF is above 0.5 V and na and nb agree within 1 mV.

On the extracted layout the same failure came back twice at slow, and each
time the 1 mV check stopped the bench from reporting a figure. The loop bench
found no DC solution and fell back to a transient one with na and nb 6 mV apart
(VREF 1.204 V), so the starting guess now also sets na, nb and VREF near their
operating values, in every bench that starts from an operating point. Later,
after RF changed, the temperature sweep's first point at -40 C failed the same
way (2.3 mV). The sweep now runs down from 85 C, where the solution is found
directly at every corner.

EN at 0.3 VDD turned the reference on
-------------------------------------

With a 2/0.5 um PMOS and a 1/0.5 um NMOS in the first inverter, EN at 0.3 VDD
(1.08 V) at fast read as high and the reference drew its full 41 uA. A
4/0.5 um PMOS with a 0.5/2 um NMOS moved the trip point up, but then the
operating point at slow failed (see the note on operating points). A 1/1 um NMOS converged, but drew
10.7 uA of crowbar current at 0.3 VDD at tt and 17 uA at fast. The first
inverter is now a 4/2 um PMOS and a 1/4 um NMOS. At 0.3 VDD the reference stays
off and the inverter draws 1.9, 0.27 and 3.5 uA at tt, slow and fast. Off
current is specified at EN = VSS, and the README gives the EN levels.

Measurement name shadowing a node
---------------------------------

The startup bench first named its settled-VREF measure vref. ngspice then wrote
that scalar instead of the node voltage v(vref) to the settle waveform, and the
settle time read 0. The measure is now vref_final and the figure is printed
under the name vref.

Kit device noise
----------------

Bench device_noise (``make device-noise``) checks two kit traps. A fully-on
sg13_hv NMOS switch gives 1.006 times 4kT/gds, so it is not negative as on
other kits, and rppd gives 1.000 times 4kTR at 100 kHz and 3.6 to 5.8 times it
at 1 Hz with 1 uA flowing, so it carries flicker noise.

Start-up overshoot and the supply ramp rate
-------------------------------------------

On the 10 us ramp VREF rose to 1.755 V at tt (50.6% over its settled value),
1.566 V at slow and 1.653 V at fast, then fell to 0.85 V before it settled.
Supply rejection was 20 to 27 dB at 10 kHz. A run of the power-up bench that
saved the amplifier's nodes showed the cause of both. The start-up kick drives
the amplifier's output, the mirror gates, down to about 1 V while VDD is still
at 1.3 V. The gates then have to follow VDD up at 0.33 V/us, but between the
amplifier's first pole and crossover the Miller loop holds the output to VSS
through the second-stage NMOS. So VSG grew with VDD (1.6 V at 9 us against
1.29 V settled) and the mirror ran far above its current until the loop caught
up. The same mechanism sets the ramp-rate error of finding R11 and the weak
rejection at kHz: VREF moves by 4.5 Cc/gm1 times dVDD/dt.

The fix is a copy of the Miller capacitor, CF, from the buffered enable into
the load-mirror diode n1. While the reference is on, the enable sits at VDD,
CF injects C dVDD/dt into n1, the load mirror takes the same current out of
o1, and the Miller integrator turns it into exactly dVDD at the output. Because
CF equals CC, the cancellation does not depend on process. Its top plate is on
the enable rather than VDD so that CF is discharged while the reference is
off. A series resistor (RF) softens the kick into n1 at the EN edge; it was
100 kOhm of rhigh on the schematic and is 20 kOhm of rppd since the layout
(see below).
The second stage went from 4 to 8 uA, which lifts the gates faster and gave
phase margin back, and the tail from 4 to 6 uA for the first EN rise at slow.

We ran these variants on the schematic (power-up overshoot, enable settle,
phase margin and supply rejection at 10 kHz, each at tt, slow and fast).

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 16 16

   * - Variant
     - Overshoot (%)
     - Enable (us)
     - PM (deg)
     - 10 kHz (dB)
   * - first circuit
     - 51 / 34 / 43
     - 8.6 / 14.0 / 8.6
     - 56 / 55 / 56
     - 24 / 20 / 27
   * - second stage 8 uA
     - 39 / 28 / 33
     - not run
     - 77 / 75 / 76
     - 24 / 20 / 27
   * - Cc 2.5 pF, tail 6 to 8 uA
     - 24 to 42
     - not run
     - 31 to 41, none at fast
     - 28 to 34
   * - CF 5 pF from VDD into n1
     - 1.0 / 6.5 / 7.4
     - not run
     - 46 / 44 / 45
     - 52 / 43 / 59
   * - CF from VDD, second stage 8 uA
     - 0.2 / 2.8 / 1.8
     - 11.7 / 21.0 / 6.7
     - 65 / 63 / 64
     - 54 / 46 / 71
   * - as above, larger pair and load (R10)
     - 0.4 / 4.1 / 4.3
     - 12.4 / 22.1 / 6.9
     - 60 / 59 / 58
     - 52 / 44 / 55
   * - CF from the enable
     - 0.4 / 3.2 / 4.1
     - 8.2 / 16.0 / 6.7
     - 60 / 59 / 59
     - 52 / 44 / 55
   * - CF from the enable through 300 kOhm
     - 0.0 / 0.0 / 4.1
     - 9.5 / 19.1 / 7.3
     - 70 / 69 / 67
     - 41 / 33 / 48
   * - CF through 100 kOhm
     - 0.1 / 0.6 / 3.9
     - 11.1 / 18.7 / 7.4
     - 67 / 66 / 64
     - 46 / 39 / 53
   * - CF through 100 kOhm, tail 6 uA
     - 1.1 / 0.1 / 9.3
     - 9.0 / 14.8 / 5.1
     - 65 / 64 / none
     - 49 / 42 / none
   * - as above, load 12/40 um (kept for the layout)
     - 0.5 / 0.1 / 5.5
     - 8.9 / 14.5 / 6.5
     - 64 / 63 / 60
     - 49 / 42 / 54

Three of these were failures worth keeping. A smaller Miller capacitor raises
the amplifier's gain at 10 kHz, but it took phase margin to 31 to 41 degrees
and the fast corner found no operating point with the loop closed. CF straight
from VDD sits at VDD across while the reference is off, so at the EN rise n1
has to climb 1 V through 5 pF; meanwhile o1 ran high and the first EN rise
overshot by 31% at tt and settled in 21 to 22 us at slow. From the enable
without a resistor, the EN edge pushed n1 to 1.9 V, forward-biased the input
pair's drain junction into its well and dragged na and nb to -0.44 V, which
left 8% of overshoot. And with a 6 uA tail the second-stage NMOS was no longer
ratioed to the load (8/3 of the load's W/L is needed at 8/3 of its current),
so at fast the pair's drains ran out of headroom, na and nb stood 2 mV apart
and VREF read 1.202 V. The load went to 12/40 um with the second stage at
16/20 um, four pieces of the load's W/L.

The first sign-off on the extracted layout then missed the ramp-rate row by
0.09 us: 20.09 us at tt with a 100 us ramp (19.98 us on the schematic). VREF
held within 0.1% while the supply ramped, then dipped by about 1.1% for a
microsecond where the ramp stops. With RF then 100 kOhm of rhigh, the
feedforward is delayed by RF CF = 0.52 us against RZ CC = 0.40 us in the
Miller path, and a first-order model of the two paths says that out follows
VDD as (1 + s RZ CC)/(1 + s RF CF). So RF became a copy of RZ (rppd, 80 kOhm).
That passed the sign-off at tt, slow and fast, but the crossing runs found
27.1 us at cold_high and 20.4 us at ff_slow_passives, again with a 100 us
ramp. A run that saved the amplifier's nodes at cold_high showed the mirror
gates still rising by 11 mV for a microsecond after VDD stops, which takes
11 mV off VSG and 1.06% off VREF.

We measured that dip on the schematic at cold_high with a 100 us ramp, where
the first-order model would have RF = RZ best.

.. list-table::
   :header-rows: 1
   :widths: 50 20

   * - Variant
     - Dip after the ramp
   * - RF = RZ = 80 kOhm, CF = CC (the first mend)
     - -1.06%
   * - RF 60 kOhm, 40 kOhm, 7.8 kOhm
     - -0.99%, -0.90%, -0.72%
   * - CF 6.0, 5.5 and 4.5 pF with RF = RZ
     - -1.51%, -1.29%, -0.87%
   * - RZ = RF raised to 100 and 120 kOhm
     - -0.96%, -0.85% (phase margin 66 to 72 degrees)

So the dip follows how long and how strongly the feedforward runs on after
the ramp stops, and matching the two time constants does not remove it. The
load diode node n1, with about 4 pF of load gates, adds a lag that the model
leaves out. RF is now 20 kOhm with CF kept equal to CC, which keeps the
cancellation exact for a steady ramp. Every ramp of the sweep (10 us to 1 ms)
then settles within 10.7 us at tt, slow, fast and the four crossings on the
schematic (worst cold_high with a 31.6 us ramp). Supply rejection at 10 kHz
rose to 53, 47 and 55 dB, and the EN-edge kick that RF softens gave 6.8% and
6.3% of enable overshoot at tt and slow. A weaker feedforward (CF 4 pF with
RF 20 kOhm) gave still smaller dips but only 36 to 42 dB at 10 kHz.

At slower ramps the peak moves below the operating range. At fast with a
100 us ramp VREF reaches 1.27 V (9.6% over) while VDD passes 1.7 V, and is
inside its band before VDD reaches 2.7 V. The overshoot rows hold the 10 us
ramp and both EN rises; the ramp-rate row holds settling from 10 us to 1 ms.

Noise margin
------------

The main figure was 1.32 uV/rtHz at fast, with the amplifier's input pair
(1.00) and its 4/20 um load (0.73) dominant. The pair's flicker noise scales
as 1/WL, and the load's drain-current noise in strong inversion as 1/L, so the
pair went from 40/5 to 80/7 um and the load from 4/20 to 12/40 um. Each step
was run at every corner on the schematic (100 Hz density, uV/rtHz).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Attempt
     - 100 Hz (tt/slow/fast)
     - pair and load at fast
   * - first circuit
     - 1.17 / 1.00 / 1.32
     - 1.00 and 0.73
   * - pair 80/7, load 8/40
     - 0.73 / 0.62 / 0.81
     - 0.58 and 0.33
   * - pair 80/7, load 12/40 (kept)
     - 0.73 / 0.62 / 0.83
     - 0.61 and 0.32

The mirror legs (leg 2 0.35, leg 3 0.27 at fast) now take a share close to
the pair's. The integrated figure from 0.5 to 150 Hz came down from 31.7, 26.8
and 36.0 uVrms to 19.9, 16.7 and 22.9 on the schematic, so the stretch row is
met at tt and slow and missed at fast.

Self-heating in the extracted core
----------------------------------

Magic writes every npn13G2 as ``npn13g2 nx=1`` without the schematic's
selft=0, so the kit's thermal node is back in the extracted core and top. The
power-up transient at slow on that extraction ran normally (settled in 5.65 us,
VREF 1.1683 V against 1.1685 V on the schematic). The loop bench's operating
point at slow did not: the thermal limiter received NaN, gmin stepping failed,
and ngspice fell back to a transient operating point, so phase_margin had no
value in the first sign-off on the layout. ``make extracted`` now takes
``signoff extract``'s netlists of gamlow_core and gamlow (from a configuration
of its own, layout/extract.toml, because the sign-off configurations name the
mended files) and puts selft=0 back on all 70 instances, and both sign-off
configurations simulate those. The loop at slow then converged with 61.6
degrees of phase margin.

Layout
------

The top cell copies each block's GDS and deletes the blocks' labels and Metal3
pins, so that only its four ports are labelled in the flat reference. Our
first version deleted every pin-purpose shape and failed the kit's DRC with 70
errors of nSDB.e, one at each npn13G2. The deck recognises the device by its
emitter pin shape (Metal2 pin purpose), so without it the emitter window was
checked as ordinary contact in an nSD block. Only the labels and the Metal3
pins are deleted now.

The blocks met three rules that their first drafts broke, each fixed in the
script: Metal2 and Metal1 minimum area (M2.d, M1.d) at lone via landings and
gate contacts, where small pads were added; and the 0.2 um pSD enclosure of a
substrate tie that joins an npn13G2's ring (npnG2.c), where the ptap1 PCell
draws only 0.03 um.

A ``signoff sim`` of the noise bench on signoff/gamlow.toml simulated one
netlist, the flat extraction of gamlow, and one of the loop bench the five
block extractions, as the plan intends.

The top-level routing is a channel above the blocks, one Metal4 track a net,
with a Metal3 riser from each port. From the flat extraction against the
blocks' own, the routing adds 38 fF on gate (of 358 fF of wiring, beside
8.07 pF of mirror gates and the 5 pF Miller capacitor), 45 fF on na (of
162 fF) and 26 fF on nb (of 115 fF), beside 0.73 pF at each amplifier input.
So the loop bench, which places the five extracted blocks without the top's
wiring, misses about 0.5% of the capacitance on gate and about 5% on na and nb.
The device figures are from an AC run of the mirror and the amplifier alone at
tt (build/scratch, not committed).

Model bench
-----------

The model's block runs first put 30 copies of the core, each with its ideal
loop, in one deck so that each copy drew its own mismatch. The operating point
needed gmin stepping and took 2 minutes at tt; with node sets on every inner
net it took 4 minutes, and 30 copies without the loop still took 25 seconds
against 0.4 seconds for one. The time grows faster than the number of copies,
so the bench now runs one deck a sample with its own seed in the header. Each
core sample is fed fixed 4:1:1 leg currents, which needs no loop at all, and
the model closes the loop on paper from that sample's VBE1 - VBE2, R1, R2 and
VBE multiplier voltage. The 60 sample runs take about 30 seconds a corner.

A first bench of the amplifier and the mirror closed the real loop, with the
amplifier's output on the mirror gate, and found no operating point. The
amplifier now drives its output through 1 kOhm into a gate held by an ideal
loop that sets leg 2 to the core's unit current, and a servo finds the input
difference that leaves no current in that resistor. That difference is the
offset in the loop, and the held gate lets .noise see each leg's own current
noise and the amplifier's input-referred noise.

The per-sample amplifier runs print a singular-matrix warning at a resistor
body node of the extracted bias resistor before gmin stepping converges. The
bench does not take that warning as a failure. It checks the operating point
itself instead (servo offset, leg 2 on its target, the core's loop closed).

With the sources added in amplitude on purpose, to see the tests catch it,
the test of two white sources still passed, because numpy's allclose has an
absolute tolerance of 1e-8 that swallows nanovolt densities. The model's tests
now compare with an absolute tolerance of 0, and that change fails.

The first CI run with both circuit faults failed on a clean clone: signoff
builds the two faults' copies at once, and the leg-1 fault's layout script
died on import of the kit's PCell library with FileNotFoundError on
/tmp/via_stack_code_pre.py. The library writes each preprocessed module under
a fixed name in the temp folder and deletes it after import, so two scripts
that start together delete each other's file. Six imports started at once
failed once without a fix and never with it. layout/kit.py now imports the
library with Python's temp folder pointed at a folder of its own, removed
afterwards.

The second planted circuit fault, the input pair drawn 8 um wide in place of
80 um, was run on a patched copy (``signoff sim``, build/scratch, not
committed) before it was entered: the whole reference's
noise at 100 Hz rose to 2.57, 1.99 and 3.20 uV/rtHz at tt, slow and fast, and
the model bench at tt moved with it (2.56 uV/rtHz from the model, 0.18% from
the transistors, the amplifier's share at VREF from 0.61 to 2.53 uV/rtHz).

Repairs after the review of the drawn reference
-----------------------------------------------

Mirror headroom at slow
~~~~~~~~~~~~~~~~~~~~~~~

The mirror units' source-drain voltage is VSG of the cascode bias XCB1 less
VSG of the cascodes. At slow the resistor-set bias current is smallest, so
XCB1 sat only just above the cascodes, and the units of legs 2 and 3 had
Vds - Vdsat of 0 mV. That cost supply rejection at slow (78.4 dB at 100 Hz on
the extracted layout against 91.1 dB at tt, sign-off run of 7302290). XCB1 went
from 2/20 to 1/20 um. In strong inversion its VSG then rises by about
0.4 times its overdrive, which moves casc down and gives every unit 139 mV or
more. The cascodes keep at least 0.45 V.

The design bench margins (``make margins``) prints Vds - Vdsat of each device
from the model's own vdss at the operating point, on the schematic, at the
three corners and the four crossings. The table gives the smallest margin of
each group in mV from ``make margins`` on commit f405338 (trim cell in place at
code 000000, the amplifier's load at 24 um, see below), with the mirror units
before the change in the first row.

.. list-table::
   :header-rows: 1
   :widths: 28 9 9 9 10 9 13 13

   * - Group
     - tt
     - slow
     - fast
     - cold_high
     - hot_low
     - ss_fast_passives
     - ff_slow_passives
   * - Mirror units, XCB1 2/20 um
     - 88
     - 0
     - 213
     - 85
     - 63
     - 135
     - 61
   * - Mirror units (XM1A to XM3)
     - 317
     - 139
     - 558
     - 258
     - 339
     - 401
     - 266
   * - Cascodes (XC1A to XC3)
     - 1214
     - 933
     - 1134
     - 1715
     - 455
     - 1101
     - 1285
   * - Input pair (XP1, XP2)
     - 448
     - 647
     - 250
     - 613
     - 302
     - 415
     - 476
   * - Tail (XT0 to XT5)
     - 1554
     - 890
     - 1886
     - 1734
     - 1083
     - 1452
     - 1636
   * - Load (XL1, XL2)
     - 610
     - 677
     - 549
     - 698
     - 517
     - 675
     - 547
   * - Second stage (XS1A to XS9)
     - 1008
     - 1064
     - 945
     - 1032
     - 1002
     - 1075
     - 938
   * - Bias sources (XB2, XCB2)
     - 1247
     - 1017
     - 1088
     - 1722
     - 530
     - 993
     - 1439

With the load at 12 um the input pair had only 73 mV at fast. Its drains sit
one load VGS above VSS and its source one VSG above na, and na falls to about
0.55 V at 85 C. The load went to 24 um at the same 40 um length, which lowers
its VGS at the same current, and the second stage's device went with it (two
halves of 16/20 um, to keep its W/L at 8/3 of the load's). The load's drain
current noise does not grow with W at a fixed current, and the noise at
100 Hz fell slightly (0.722 against 0.727 uV/rtHz at tt on the schematic,
``signoff sim`` of the noise bench). Phase margin on the schematic went to
61.0, 60.1 and 58.0 degrees at tt, slow and fast. A first try with the pair's
well on VDD instead gave it 680 mV through the body effect, but 8 of 30
mismatch samples of the enable bench at tt then stopped with a time step too
small during the supply ramp, so that change was dropped.

The wider load moved the operating point enough that the noise, supply
rejection and margins benches found none at the cold_high crossing, while a
power-up transient there settled normally. The trim string's two ends are
joined to VREF only through the tap tree's switches, which conduct little
until the loop runs, and the benches' node sets gave VREF alone. With
guesses for the string's top and bottom as well, every operating point
converges again.

The same bench gives the operating point that the cell comments quote. The
cascodes and the pair run at gm/Id of 12.2 /V at tt (moderate inversion, not
weak), XB1 at a VSG of 1.05 V and 0.87 uA, the tail at 5.2, 2.7 and 8.8 uA at
tt, slow and fast, and the second stage at 6.9 uA at tt.

Amplifier inputs below VSS at the EN edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When EN fell, the tail collapsed by more than a volt and pulled na and nb
below VSS through the pair's gate and well capacitance, to -0.62 V at slow.
Two more en_b clamps (XCL3 and XCL4, 1/0.5 um like XCL1 and XCL2) now hold
the amplifier's inputs at VSS while the reference is off. The enable bench
prints the lowest na and nb over its whole sequence, and the project row
amp_inputs_above_vss holds the lower of the two above -0.2 V.

The EN fall is now clean, and the lowest point moved to the EN rise. There CF
kicks n1 up through RF, n1 forward-biases the pair's drain junction into its
well, and the tail jumps to about 1.5 V. na and nb follow until Q1 and Q2
clip them near 0.7 V, and when the tail falls back a microsecond later they
are left below VSS. On the schematic na reaches -0.18, -0.004 and -0.16 V at
tt, slow and fast. On the extracted layout it reaches -0.13 and -0.007 V at tt
and slow.

Model bench and temperature sweeps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the trim string in the core's deck, the core's temperature sweep from
-40 C failed to converge at its first point on the schematic at tt, and the
model bench stopped. Swept down from 85 C instead, it ran, but at slow the
bench then stopped at 80 C on a negative base current of Q3. The probe core,
which reads Ra and Rb from 100 nA with Q3 off, gave Rb as 634 kOhm at 85 C and
about 950 kOhm below 70 C, where a deck with the probe alone gives 908 and
890 kOhm at 85 and -35 C. The sweep had started from the operating point of the
analysis before it, 125 C away, and every rppd resistor in it read up to 5%
off for the whole sweep. After ngspice's ``reset`` the same sweep gives the
probe-alone values at every point.

Each model deck now runs its temperature sweep first, then ``reset``, then the
operating point and the noise runs at the corner's temperature. The model's
noise at 100 Hz now lies within 0.16, 0.21 and 0.15% of the whole reference's
at tt, slow and fast on the schematic (model bench, ``signoff sim --schematic``
at each corner). The 2.8% at slow that the model bench gave before, with the
operating point taken after a sweep from -40 to 85 C, was most likely the same
effect. The sign-off benches run one analysis each, or a sweep first, and are
not affected.

Compact floorplan and top-level wiring
--------------------------------------

Floorplan
~~~~~~~~~

The top is now two rows over one routing channel. The upper row holds, from
the left, the trim cell standing on end, the core flipped so that its pins
face down, and the mirror on end with the start-up below it. The amplifier,
flipped left to right, is the lower row, and the enable sits in its free
upper-left corner. Each net has one Metal4 track in the channel, and every
pin reaches its track on a Metal3 riser. The trim cell and the mirror have
their pins on a side, so those pins come out on a short Metal2 stub to a
Metal3 drop beside the block. All ports are on the left edge.

.. list-table::
   :header-rows: 1
   :widths: 18 30 22

   * - Block
     - Placement
     - Box (um)
   * - gamlow_trim
     - on end, pins to the left, string bottom at the channel
     - 58.2 x 211.4
   * - gamlow_core
     - flipped top to bottom, pins down
     - 98.9 x 220.2
   * - gamlow_mirror
     - on end, pins to the left
     - 54.6 x 195.2
   * - gamlow_startup
     - below the mirror, flipped, pins down
     - 53.5 x 14.3
   * - gamlow_amp
     - flipped left to right, pins up
     - 265.3 x 135.1
   * - gamlow_enable
     - in the amplifier's upper-left corner, pins up
     - 36.0 x 14.3

From the top down the channel's rows carry rtop, na, r2 with nb to its right,
VSS, na_sense, nb_sense, gate, casc, VREF, VDD, on, off, and EN with nbias to
its right. The leg nets sit next to the upper row, a 6 um VSS track separates
them from the sense lines, and a 4 um VDD track keeps the digital nets at the
bottom away from gate, casc and VREF. TRIM5 to TRIM0 leave the trim cell
straight to their ports, 75 to 90 um below VREF's port. EN's port is at the
bottom of the channel next to the enable. The start-up slides under the
mirror, and the amplifier to the right if need be, until none of the
start-up's risers meets one of the amplifier's in the channel. Our first
placement had VDD from the start-up and VSS from the amplifier on the same
stretch of Metal3, which the script's overlap check caught before DRC.

The top is 267.8 x 396.3 um, 106,130 um2 (gamlow.area_um2 of ``signoff run
signoff/gamlow_layout.toml --only drc,lvs`` on commit 6a342be), down from 934
x 297 um. The plan's 0.09 mm2 was not reached. The six blocks' boxes alone
take 81,900 um2, and the channel's 13 rows take another 10,200 um2. The
blocks' shapes are set by their matching. The mirror must stay one
common-centroid row (195 um) and the trim string one row (198 um), so both
stand on end beside the core, and the core is 220 um tall because of the 99 um
Ra and Rb segments.

Two changes to the amplifier took 44 um off its height. Its resistor bank now
lies on its side beside the capacitors, and its input pair sits beside the
NMOS band instead of above the PMOS band. The pair stands right of every spine
and 3 um higher than the NMOS band, so that its input tracks pass over the
NMOS band's channel to the input spines, and rbx moved to the load row's one
free gap to keep its spine off the pair. No spine crosses a pair piece now,
where the n1 and o1 spines used to cross its dummies. The amplifier's box
still has room above and beside the bank. Using it would mean bringing more
spines through the load row, whose pieces leave only 1 um gaps, and we have
not done that.

.. figure:: gamlow_core.png

   The core as drawn, R1 and R2 at the top, the npn array in the middle and
   Ra and Rb below (before the top flips it).

Metal over matched devices
~~~~~~~~~~~~~~~~~~~~~~~~~~

We checked every R1 and R2 segment, every Ra and Rb segment, every npn13G2
instance and every trim segment for metal over the device, each compared with
the others of its group (a short KLayout script run outside the project). Two
things broke the rule. The Metal1 risers from resistor heads to their tracks
were drawn half a line width past the head, so 6 of the 22 R1 and R2 segments
had 0.22 um of metal over the body end and 14 of the 38 Ra and Rb segments had
0.02 um. The risers now stop at the head. The dummies' collector and base
were strapped to the emitter on Metal2 straight across the device, which no
active instance has. They now run out to the first column slot on Metal1 as a
Q2's do and drop to the emitter rail there. Over every instance the Metal3
column lines are now the same, and on Metal1 and Metal2 only the reach of the
strips towards their own column line differs between Q1, Q2 and Q3. Nothing
runs over any trim segment or dummy, and no top-level wire crosses the core
or the trim cell.

Wiring resistance
~~~~~~~~~~~~~~~~~

``make wiring`` compares VREF at 27 C and the box coefficient from the RC
extraction of the top with the C-only one. On the old row floorplan (commit
8a5afe0) the RC extraction put VREF 1.22 mV higher at tt and 1.12 mV higher at
slow, with the box coefficient up by 2.5 and 3.6 ppm/C. Its C-only run at fast
found no operating point (gmin and source stepping failed and the transient
operating point stopped on a too small time step), so that corner has no
figure.

Operating points of the RC netlist at tt, with the voltage across every
extracted resistor, showed where the resistance sat. Nearly all of it was on
leg 3's path, in series with R2 between the VREF tap and Q3. The trim cell
returned the string's bottom to its pin on a 0.3 um Metal2 line 196 um long
with single vias, 108 Ohm that alone put 0.56 mV on VREF. Each of the 31 string
joints below the tap added about 1.5 Ohm, and the route from the trim cell to
R2's head about 12 Ohm. Note that the RC netlist runs the resistors with
postsim=1, so the kit model drops part of each head's contact resistance and
the extraction supplies it. A joint therefore counts only what it adds beyond
the model's own contact.

These changes brought the two extractions together.

- The trim cell's bottom pin now sits at the string's own end, left of the
  tree, on a 2 um line with via arrays and a 3.2 um riser, and the cell stands
  with that end at the channel.
- The string's head-to-head joints are 1 um deep instead of 0.3 um, and its
  top end leaves on 1 um Metal1, a two-cut via stack and a 1 um riser.
- r2 runs on a 3 um riser in the core, 2 um drops and a 4 um Metal4 track.
- The heads at R1's and R2's ends and at R2's jumper go down on 2 um Metal1
  with four-column via arrays.

.. list-table::
   :header-rows: 1
   :widths: 12 16 16 12 12 12 12

   * - Corner
     - VREF C-only (V)
     - VREF RC (V)
     - Diff (mV)
     - Box C-only (ppm/C)
     - Box RC (ppm/C)
     - Diff (ppm/C)
   * - tt
     - 1.16543
     - 1.16561
     - 0.182
     - 10.63
     - 11.19
     - 0.57
   * - slow
     - 1.17161
     - 1.17178
     - 0.169
     - 27.76
     - 28.70
     - 0.93
   * - fast
     - 1.16189
     - 1.16209
     - 0.198
     - 10.62
     - 9.86
     - -0.76

The table is from ``make wiring`` on commit bd91009. A first run of it on
commit 95c3d05, with the same blocks and the channel's rows not yet shared,
gave nearly the same tt and fast rows, but at slow a box coefficient
1.39 ppm/C above the C-only one. Its RC sweep dropped
81 uV between 85 and 82.5 C where every other sweep drops 12 uV, and ran
68 uV below a second RC extraction of the same GDS from there down to -40 C.
The two RC netlists differed only in how Magic had named the resistor
sub-nodes. Magic extracts well and substrate pieces as resistors of up to
5e14 Ohm, which leave their sub-nodes all but floating, and the operating
point of that netlist needed source stepping and settled on a second
solution. With every extracted resistor above 100 kOhm limited to 100 kOhm,
the same netlist swept smoothly onto the first solution. The largest current
through any of the limited resistors is 1.3 nA at tt, and VREF at tt moved by
4 uV, so ``scripts/wiring.py`` now limits them before it simulates.

Routing capacitance
~~~~~~~~~~~~~~~~~~~

``scripts/routing_capacitance.py`` sums the capacitance on a net in the flat
C-only extraction of the top and subtracts what the blocks' own extractions
carry on the ports that join it. The rest is routing and coupling between
blocks.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 18 18

   * - Net
     - Row floorplan, flat (fF)
     - Row floorplan, routing (fF)
     - Compact, flat (fF)
     - Compact, routing (fF)
   * - gate
     - 338.1
     - 42.4
     - 331.5
     - 38.2
   * - na
     - 132.8
     - 53.0
     - 132.5
     - 43.4
   * - nb
     - 104.2
     - 30.7
     - 115.7
     - 25.7

The row floorplan is commit 8a5afe0 and the compact one commit 6a342be, each
with the blocks of its own commit (the core's dummy straps excepted, which
touch none of these nets). Beside 8 pF of mirror gates and the 5 pF Miller
capacitor on gate and 0.73 pF at each amplifier input, the loop bench, which
places the extracted blocks without the top's wiring, now misses about 0.3% of
the capacitance on gate, 5% on na and 3% on nb.

Checks
~~~~~~

On commit bd91009 ``signoff run signoff/gamlow_layout.toml --only
drc,lvs,faults`` passed (the planted fault core_q2_base_open caught by LVS),
and so did DRC and LVS of the six blocks, each on its own, from a
configuration of kind analog outside the project that lists them.
signoff/gamlow.toml is of kind models and has no DRC or LVS group
(``--only models`` runs the Liberty checks, all not applicable). ``make
rules`` passes LU.b, the wide-line spaces and NoFill. The planted fault did
not apply to the core script on the commit before this work, so it was
regenerated for the same slip.

The benches below ran with ``signoff sim signoff/gamlow.toml BENCH --corner
CORNER --samples 0`` on the extracted layout of commit 6a342be, which differs
from the final one only in the trim string's top connection. No mismatch
sample was run on the new floorplan.

.. list-table::
   :header-rows: 1
   :widths: 14 10 56

   * - Bench
     - Corner
     - Figures
   * - startup
     - tt
     - VREF 1.16543 V, 45.9 uA, settled in 4.98 us on a 10 us ramp, at most
       8.22 us and 1.74% overshoot over the ramp sweep
   * - noise
     - tt, fast
     - 0.727 and 0.823 uV/rtHz at 100 Hz, 19.87 and 22.76 uVrms from 0.5 to
       150 Hz
   * - enable
     - tt, slow
     - settled in 7.39 and 13.49 us, 4.85 and 4.59% overshoot, na down to
       -0.148 and -0.006 V
   * - psrr
     - tt, fast
     - 90.8 and 72.3 dB at 100 Hz
   * - loop
     - tt, fast
     - 57.8 and 55.6 degrees of phase margin
   * - startup_slow
     - slow
     - settled at once on the 1 ms ramp

Operating points at slow
~~~~~~~~~~~~~~~~~~~~~~~~

The noise and psrr benches found no operating point at slow, and neither did
the loop bench on this layout. Gmin stepping and source stepping failed, the
transient operating point stopped on a too small time step, and ngspice
warned of a singular matrix at the joints of R1 and R2. The noise and psrr
benches fail the same way on the layout of commit 8a5afe0, before this work.
The loop bench passed there (56.7 degrees), but its DC netlist is the same
device for device as ours, and with the devices of our core's extraction
listed in reverse order it passes too (56.7 degrees). So whether the
operating point at slow converges depends on the order of the netlist, and
the layout cannot settle it. The tempco bench, which sweeps down from 85 C,
converged at every corner in the wiring runs.

The trim string was the cause. Its two ends are tied to VREF only through
the tap tree's switches, which conduct little until the loop runs, and the
benches' node sets gave VREF alone. With guesses for the string's top and
bottom (rtop and r2) the noise, supply rejection and margins benches converge
at every corner and crossing on the schematic and at slow on the extraction.
The loop bench, with the blocks extracted one by one, needed guesses for the
amplifier's bias and inner nodes as well (casc, nbias, pbias, the tail, n1 and
o1, at values read from the flat extraction's operating point at slow), and
then gives 59.2 degrees at slow.

Trim
----

Trim cell
~~~~~~~~~

gamlow_trim holds R2's upper part as a string of 64 equal segments of
2 x 1.875 um rppd (277 Ohm at tt) with a dummy at each end, a six-level tree of
126 sg13_hv NMOS switches of 1/0.5 um, and the six bit buffers. The core's
fixed R2 went from 18 to 16 segments, and the 32 string segments below the
middle tap t32 make up the two it lost, so code 000000 keeps R2/R1 = 4.5.
Mirror leg 3 feeds the string's top and VREF is the tree's root. No DC current
flows in the tree, so the switches' resistance (about 4.3 kOhm each at slow, 26
kOhm for six in series) adds only to VREF's output resistance and its white
noise. TRIM5 passes one more inverter than the other bits, so that 000000
selects t32 and a blank word gives the untrimmed design.

The trim bench at code 000000 reads 1.16541 V at the pin of the die without
mismatch at tt, the untrimmed VREF of the startup and tempco benches to the
last digit (sign-off run of commit cfba5fb).

Target
~~~~~~

VTRIM is the one value that every die is trimmed to at 27 C and 3.3 V. A
trimmed curve passes through VTRIM at 27 C, so its error over temperature is
its own bow plus what the code cannot reach. The tempco bench run at codes -4
to 4 (``signoff sim ... tempco --samples 0 --at code=...`` on the extracted
layout of commit c41710a) gives the bow of each code's curve at tt, in mV from
its 27 C value:

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 18

   * - Code
     - VREF at 27 C (V)
     - Highest (mV)
     - Lowest (mV)
   * - -4
     - 1.15966
     - +0.217
     - -1.749
   * - -3
     - 1.16110
     - +0.103
     - -1.469
   * - -2
     - 1.16253
     - +0.030
     - -1.188
   * - -1
     - 1.16397
     - +0.001
     - -1.201
   * - 0
     - 1.16541
     - +0.015
     - -1.524
   * - 1
     - 1.16684
     - +0.075
     - -1.848
   * - 2
     - 1.16828
     - +0.180
     - -2.171

The flattest curves at tt lie between 1.1625 and 1.1640 V at 27 C. At slow
the bow shrinks towards the lower codes down to -4, and at fast it is least at
codes 1 and 2 (1.1633 and 1.1648 V at 27 C). The run at slow and code -2
found no operating point (Sparse solver, before the change below); the tempco
bench is signed off at code 000000 alone. The trim bench came with a target of
1.1645 V, and its 30 samples at each corner then chose between three
targets (worst trimmed error in %, ``signoff sim ... trim`` on the extracted
layout of commit cfba5fb with VTRIM edited):

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 14

   * - VTRIM (V)
     - tt
     - slow
     - fast
     - Worst
   * - 1.1645
     - 0.187
     - 0.239
     - 0.188
     - 0.239
   * - 1.1635
     - 0.177
     - 0.176
     - 0.193
     - 0.193
   * - 1.1630
     - 0.214
     - 0.203
     - 0.212
     - 0.214

VTRIM is now 1.1635 V. The worst error moves by up to 0.04% for half a
millivolt of target, because each sample's error holds half a step of
quantisation, and which sample lands worst changes with the target. The design's
aim of 0.15% is not reached: the worst samples carry the VBE multiplier's
ratio error and the share (1 - T/300 K) of the amplifier's offset that a PTAT
trim cannot remove, beside the curve's own bow of about 0.1%.

Model's codes
~~~~~~~~~~~~~

The model's trimmed error lies within 0.03% of the bench's at every corner
(0.208, 0.182 and 0.180% against 0.177, 0.176 and 0.193% at tt, slow and fast,
sign-off run of commit cfba5fb), but the codes it chooses run four to six
lower (-15 to +4 against -9 to +10 at tt). Its 30 samples of the core alone
have a mean VREF 4.8 mV above the nominal at tt, mostly from a mean eta 0.7%
above the nominal (read from the model bench's run folders), where the bench's
30 samples of the whole reference lie 0.24 mV below it. The two draw different
samples; we have not found whether more lies behind the difference, and it is
not fixed.

Trim bench operating points
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every operating point of the trim bench is found at 27 C and 3.3 V, and each
temperature sweep then runs out from 25 C and takes the supply to the corner's
over its first three steps. The bench checks that na - nb is under 1 mV at the
trim point, so an open loop or a false operating point never chooses a code.
After the change to KLU below, sample 23 at tt, trimmed to code -9 with VTRIM
at 1.1635 V, found no operating point at the start of its cold sweep, and the
same deck with Sparse did. With guesses for the amplifier's bias and inner nodes
(casc, nbias, pbias, the tail, n1 and o1, the values of the loop bench at
3.3 V) beside the string's ends and VREF, the deck runs with KLU, and so do all
90 samples at the three corners.

Sigma of VREF after the wider resistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The core's segments went from 1 x 17 um to 2 x 34.07 um (R1 and R2) and from
0.5 x 50 um to 1 x 99.1 um (Ra and Rb), four times the area at the same values.
The model's sigma of VREF at tt on the extracted blocks went from 7.44 mV (core
7.30 mV, sign-off run of 7302290) to 6.61 mV (core 6.42 mV, model bench
``signoff sim`` at tt on the sources of commit cfba5fb less its VTRIM), and
the startup bench's 30 samples at tt from 7.75 to 5.93 mV (sign-off run of
commit cfba5fb). vref_sigma,
a stretch row of at most 4 mV, is still missed.

CPU time
~~~~~~~~

The trim cell's 150 transistors and 66 resistors made the flat extraction of
the top 3282 equations, and each factorisation of the matrix dearer. A flat
run of the startup bench at tt (10 us ramp), timed alone with ngspice's user
time:

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14

   * - Deck
     - Time points
     - Sparse (s)
     - KLU (s)
   * - commit 117ed98, before the review: no trim cell, run to 50 us after
       the ramp
     - 1281
     - 5.0
     - 2.4
   * - commit cfba5fb: trim cell, run to 200 us after the ramp (the repaired
       settle measure), time step at most 50 ns
     - 4290
     - 113.5
     - 14.3

With Sparse, ngspice's own timing of a 100 us enable run spent 18 of its 23 s
of transient analysis factoring the matrix. KLU factored the same matrix in
0.5 s and gave the same figures: on the enable bench at tt and code -32 the
settle time (8.06276 us) and overshoot (3.74156%) agree to the last digit and
the off current within 0.2% (0.04419 and 0.04425 nA); supply rejection
(89.18688 dB) and phase margin (59.9459 degrees) at tt agree to the last digit,
and so does the trim bench at tt (0.187137%). ngspice does not run .noise with
KLU, so the noise decks (the noise bench, the model's core and loop decks, and
the design benches device_noise and noise_breakdown) select Sparse with their
own option line. In the sign-off run of commit cfba5fb the supply rejection and
loop benches at slow, with KLU, found an operating point with VREF at 1.1847 V
and na - nb at 1.4 mV by the transient fallback, which both benches refuse as
not running. They keep Sparse as well, whose operating points at slow hold
(87.3 dB and 59.2 degrees in the CI run), and so does the margins bench. A larger time step was tried first: 250 ns instead of 50 ns cut
the enable run by two and a half times but moved its overshoot at tt and code -32
from 3.74 to 4.36%, so the step stayed at 50 ns.

The trim bench at tt took 5 min 15 s with Sparse and two workers, and 2 min
22 s with KLU. The README gives the wall time of the whole CI run.

Chopped mode
------------

CHOP high chops the error amplifier at half the CLK rate. The clock cell
gamlow_clock gates CLK, divides it by two and makes the phases, and the
amplifier carries an input chopper at its pair's gates and an output chopper
that swaps the pair's drains together with the load devices they share. CHOP
low, or EN low, holds both choppers straight, which is the amplifier of the
specification. The notes below keep what went wrong on the way.

Clock cell
~~~~~~~~~~

The cell has 71 sg13_hv devices: the CHOP buffer (the EN buffer's first stage,
then an inverter), a NAND of CLK, the buffered enable and the buffered CHOP
with the CLK device at the VSS end, a static master-slave divider whose slave
NAND holds the straight state while the enable or CHOP is low, and the phase
generator. in_straight is the NOR of the divider's output and a delayed
in_cross, and in_cross the NOR of the other output and a delayed in_straight;
each NOR drives, through an inverter, two equal line drivers, one for its
input-chopper line and one for its output-chopper line, so both choppers
break before they make, with the same gap. The figures below are from the
design bench ``clock`` (``signoff sim ... clock``, the extracted cell alone
with its switch loads, design runs on commit 5bdbf2b). The output gap is the
time with both output phases low; the cell of commit c8279f6, whose output
chopper made before it broke, had an input gap of 6.5, 7.1 and 6.7 ns, the
same overlap of its output phases, and drew 3.74, 2.77 and 4.41 uA.

==========================================  =========  =========  =========
Figure                                      tt         slow       fast
==========================================  =========  =========  =========
input gap, to cross / to straight (ns)      7.0 / 7.9  7.7 / 8.7  7.3 / 8.1
output gap, to cross / to straight (ns)     7.0 / 7.9  7.7 / 8.7  7.3 / 8.1
duty of in_straight at CLK 50%              48.7%      48.6%      48.6%
supply current, 4 MHz (uA)                  4.15       3.08       4.89
EN low or CHOP low, CLK at 4 MHz (nA)       0.35       -0.12      0.98
==========================================  =========  =========  =========

Failures met while it was built:

- With EN low and CHOP falling, the gate's node between the off device and the
  CLK device floats, and CLK kicked it 0.3 V below VSS through the channel
  charge; at slow, nodes inside the clocked inverters' stacks were pumped 0.3
  V above VDD. The design bench crawled at 36 ps steps or stopped with
  "timestep too small" until it ran with ``rshunt=1e12``, which adds about
  0.5 nA to its off currents.
- Fed straight from the other input line, each NOR left a gap of 0.88 ns at tt.
  Two delay stages a side (0.3/4 PMOS, then 0.3/4 NMOS) bring it to 3.3 to
  3.5 ns on the schematic; the current rose from 1.56 to 1.80 uA.
- DRC pSD.b: neighbouring PMOS PCells 0.5 um apart left pSD notches under
  0.31 um. One pSD rectangle over the row removes them. DRC NBL.b: an ntap under
  every PMOS put the buried layers too close; the taps sit on a 4 um pitch.
- A first layout with both rows facing one band of tracks could not be routed;
  the cell now has a band for each row, joined by Metal3 risers.
- The extracted cell drew 3.74 uA at tt against the 1.80 uA of the schematic:
  165 fF of wiring at the nets' switching rates. This is the clock's share of
  the chopped supply current below, and its largest term; the two line drivers
  added for the output gap took it to 4.15 uA.
- Output chopper made before it broke. With both output positions on for
  about 7 ns at each edge, the switches joined o1 to n1 twice a chopping
  period, a switched-capacitor path between the first stage's output and the
  load's diode. The chopped power-up at slow crept into its band (1.094 V at
  25 us, 1.131 V at 30 us) and settled in 25.7 us, and its final VREF was
  1.1646 V. The same extracted top with the output switches' gates moved onto
  the input lines, so that the output chopper broke before it made with the
  input's gap, settled in 13.5 us with VREF at 1.1677 V (design runs of
  ``chop_startup --corner slow`` on the extraction of commit 7bb0432, the
  second with the four gate connections edited in its netlist). The output
  lines now have drivers of their own on the input lines' timing; the pair's
  drains float for the gap, which finding T9 of the design review weighs
  against the ripple (see Ripple and its remedy).
- Power-up with CHOP low. In the CI run of commit 7bb0432, 5 of the 30
  startup mismatch transients at slow and 1 at fast stopped ("timestep too
  small", trouble named on a Q2 unit) 3.2 us into the ramp at slow (VDD
  0.86 V) and 1.8 us at fast (0.63 V). Each stop came as the phase generator
  left a state that it held from the start of the ramp: the gap delays'
  0.3/4 um devices had not yet turned at that supply, so both delayed lines
  stayed high, both phase NORs low, the input switches all off and the
  output switches all on; the delayed lines then fell together, and the
  phases flipped, just as the start-up circuit was starting the core. With
  the clock cell's supply ramped 1 us later, or with the cell taken out, the
  same deck ran through. The second stage of each delay now has a pull-up in
  series that chop_b turns off while CHOP is low, so a delayed line that
  starts low stays low and the phases follow s2 and d from the lowest
  supply; sd also has a pull-down from chop_b, which gives it a level at DC.
  A first form pulled cd down from chop_b as well (commit 0b62020); at a
  CHOP fall in the cross position that let in_straight rise before in_cross
  had fallen, and the input phases overlapped for about 0.3 ns, so cd now
  waits for its delayed fall as in running. On the extraction of commit
  5bdbf2b the six stopped decks and four that had run all ran past the
  ramp's first 5.5 us (slow) or 4.5 us (fast) (design runs on the decks of
  that CI run, cut short; the first form also with ngspice's default
  options). The cell grew from 70.55 x 26.0 to 76.62 x 27.4 um and the top
  by 5.1 um in height.

Choppers
~~~~~~~~

Each load device shares its drain with one side of the pair (d1, d2), so the
output chopper is four switches from d1 and d2 to n1, the loads' common gate
line, and o1, the second stage's input. Neither node carries DC current, so no
switch drops anything, and the diode is whichever load sits on n1. The supply
feedforward CF stays on n1, valid in both positions. The side whose gate is on
inp always drives o1, so the loop keeps its sign: held straight and held cross
the loop bench gives the same gain and phase at 10 Hz (89.1 dB and -87.8
degrees at tt, schematic, commit f9efa74).

The first switches were 4/0.5 um at the input and 2/0.5 um at the output, as
planned. They moved the chopped VREF by about 21 mV at CLK 2 MHz on the
schematic. Each phase edge kicks the pair's gates, and nb, behind R1, recovers
far more slowly than na, so every edge leaves a pulse on inp that the loop takes
as an offset. All eight switches are now 0.5/0.5 um (5.7 kOhm at slow), which
brought the shift to about 3 mV at CLK 2 MHz on the schematic. The two
input switches in the signal path add about 12 nV/rtHz, 60 nV/rtHz at VREF.

Phase lines beside the signal tracks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the extracted amplifier the chopped VREF still moved by -7.5 mV at CLK 2 MHz
and -23 mV at 4 MHz, nearly independent of the sample's offset, and the ripple
was 780 uVpp at 2 MHz. The switch band's channel had the phase tracks at 0.7 um
pitch beside the inn, inp, g1, g2 and o1 tracks, so every full-swing edge coupled
a kick straight into the pair's inputs. The band's tracks are now ordered with
the signal nets first, then a grounded shield track dropped to the band's VSS
rail at both ends, then the four phase lines. The chopped power-up at tt on the
extracted top then settles at 1.1620 V against 1.1654 V with CHOP low, a shift
of -3.4 mV at CLK 4 MHz (``signoff sim ... chop_startup --corner tt``, commit
45fb71d), with the mirror's degeneration below included.

Ripple and its remedy
~~~~~~~~~~~~~~~~~~~~~

By hand, the chopped offset puts a square of gm1 Vos into the Miller stage.
With gm1 about 31 uS, a worst-of-30 Vos of 0.64 mV and fch = 1 MHz this gives
a 2 mVpp triangle on `gate` (gm1 Vos / (2 fch Cc)) and a 2.8 mVpp square from
the nulling resistor (2 gm1 Vos (RZ - 1/gm2), 1/gm2 about 10 kOhm), about 4.5
mVpp in all, 9 mVpp at VREF before its pole and 3 mVpp at the pin. The model's
ripple bench (``chop_ripple_model``, extracted blocks, before the mirror
change) puts the amplifier's second pole near fch and the formula 1.8 to 3.4
times too high; from the simulated response it predicts 651 uVpp at VREF per mV
of offset at fch = 1 MHz and 96 uVpp at 2 MHz, 534 uVpp for the worst of its 30
samples (seed 21, -820 uV) at CLK 2 MHz.

We kept RZ, because moving it to 1/gm2 removes only the square part and costs
phase margin, and no notch went into the loop. A low-pass on leg 3's mirror
gate, which is outside the loop, was tried on the schematic (109 kOhm rhigh,
the two row dummies' gates as its 5.5 pF): it cut the pin ripple at CLK 2 MHz
from 315-409 to 69-105 uVpp, but the loop bench then found no operating point
at slow by any of ngspice's methods, and its resistor added 85 nV/rtHz at
VREF. It did not land. The remedy that landed is the mirror's source
degeneration (next note): it divides every unit's transconductance from `gate`
by about 1 + gm Rs = 1.8, so the ripple that reaches VREF through leg 3 falls by
the same factor, with no element added to the loop, and it halves the legs'
noise, which sets the chopped noise.

With the output chopper breaking before it makes (Clock cell above), the
pair's drains float for the 7 to 9 ns gap at each edge, which finding T9 of
the design review feared for the ripple. The ripple bench at tt gave 378
uVpp at CLK 2 MHz and 195 uVpp at 4 MHz on its three samples, against 411 and
209 uVpp with the overlap (design runs ``chop_ripple --corner tt`` on commits
0b62020 and 68609f3; 5bdbf2b drops one device of 0b62020 that is off while
CHOP is high), so the
gap cost nothing that the bench sees; the overlap's path from o1 to n1 had
added its own share.

Mirror source degeneration
~~~~~~~~~~~~~~~~~~~~~~~~~~

With the amplifier chopped, legs 2 and 3 set the in-band noise: 346 and 269
nV/rtHz at VREF at fast against a chopped row of 0.45 uV/rtHz, where the
chopped estimate was 0.493 (``chop_noise``, extracted blocks, commit
4657865). Each unit now has its own rppd in its source, one 15-leg serpentine
(w = 1 um, l = 12 um, b = 14) of about 51 kOhm at tt, drawn in a row of its own
under the units. With gm Rs near 0.8 at tt the unit's current noise falls by
about 1.8, and on the extracted blocks the legs give 170 and 132 nV/rtHz at
fast. The loop gain falls by the same factor: the phase margin went from about
60 to 73 degrees and enable settling at slow from 13.3 to 15.1 us (commit
f510436, design runs on the extraction). A 31 kOhm variant gave 0.344 uV/rtHz
chopped at fast on the schematic. A longer unit was not tried, because it adds
capacitance on `gate`.

Failures met on the way:

- The drop (about 0.2 V at slow) took the units' Vds - Vdsat from 139 mV to
  -80 mV on the schematic, because `casc` does not move with it. XCB1 went from
  1/20 to 0.5/20 um, which lowers `casc` by about 0.19 V at slow: 95 mV remain
  on the units at slow and 72 mV on the leg 3 cascode hot at 2.7 V. At 0.4 um
  the cascode fell to -13 mV there.
- Resistors drawn as chains of straight segments made the model bench's
  mismatch samples fail ("singular matrix", then no pivot) at the joints.
  One serpentine a unit converges.
- LVS read a serpentine's length as (b + 1) l + 2.18 b um, so a schematic with
  another l and b than the drawn device failed; the schematic carries the
  drawn device's own l and b.
- Dummy resistors with both heads on vdd were extracted with meaningless sizes
  and the extracted mirror was refused at tt. Each dummy resistor's upper head
  is now open.

Chopped transients and the solver
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the schematic, without wire loads, the clock cell's line drivers make
sub-ns edges, and the chopped power-up stopped on Q1 with "timestep too small"
at the first chopping edges after the ramp, with KLU and with Sparse, with
trap, gear order 2 and every tolerance tried. Line drivers of L = 3 um let the
Sparse run through, but not the KLU one, and their gates cost current, so they
were put back (commit 45fb71d). The extraction's wiring slows the edges, and
the sign-off simulates the extraction, but there the runs still stopped at
random edges on a Q2 unit (at 16.75 us at fast, at 12.5 us for one ripple run
at tt), with a "singular matrix" warning at a node inside the clock cell's off
stacks. Each run that failed went through with any of a 1 TOhm shunt on every
node, a gmin of 1e-11, 100 Newton iterations a time point with Sparse, or
reltol 1e-4. The chopped transients (chop_startup, chop_enable, the ripple
bench and the chopped trim's confirmation) therefore run with Sparse,
reltol 1e-3, ``rshunt=1e12``, ``gmin=1e-11`` and ``itl4=100``.

The clock cell made the continuous-time decks fragile too. In the first CI
run of the chopped mode 5 of the 90 startup samples at slow stopped with
"timestep too small" on a Q2 unit, and single mismatch samples of the trim
bench, the ripple bench's offset run and the stopped-clock bench found no
operating point by any of ngspice's methods, with "singular matrix" at nodes
of the trim tree and of R2. Put into the configuration's [spice] options for
every bench, the shunts broke the model's block decks, whose ideal servos
they upset, and in the second CI run other samples of the trim bench and the
ripple bench still failed. Each failing deck ran with a gmin of 1e-11. Every
deck that places the whole reference (startup, startup_slow, enable, the trim
and chopped command benches) now sets ``rshunt=1e12 gmin=1e-11 itl4=100``
itself, and the model's decks and the .noise, supply rejection, loop and
tempco decks, which never failed, keep the configuration's options. The
shunts and the larger gmin add a few nA to the supply currents: the off
current at fast went from 1.1 nA (CI run with the options of the specification's
reference) to the figure in the README. This is the integration finding that
a chip team's top level must expect: the reference's operating point needs
node shunts or a raised gmin once the clock cell is in. At tt a 5 us chopped run from its operating point
gave the same mean VREF within 65 uV and the same ripple within 2% at reltol
1e-3 as at 1e-4, with 1942 time points against 4121.

Stopped clock
~~~~~~~~~~~~~

The divider is bistable, and ngspice's operating point, which falls back to
gmin stepping on the whole reference, lands it in whichever state the stepping
reaches: straight for the loop bench's blocks, cross for most mismatch
samples of the whole extracted top. Starting guesses alone did not hold it,
because the plain Newton iteration fails on the whole reference and the
stepping that follows ignores them, and a full guess of every node failed too,
because ngspice cannot set the devices' inner nodes. What holds is to set the
divider's nodes, the buffered CHOP and enable and the gated clock to the
wanted state and to find the operating point by ngspice's transient method
alone (``optran 0 0 0 100n 20u 0``). The loop bench, the stopped-clock bench
and the chopped trim's cross position do so, and each checks the phase lines
before it reads anything. A DC sweep does not keep the state through that
method (the taps deck's ``dc temp`` stopped with "timestep too small" where
``op`` ran), so the chopped trim reads the cross position at 27 C and at -40,
25 and 85 C by operating points, and fits the difference between the two
positions over temperature by a parabola.

Chopped power-up at slow
~~~~~~~~~~~~~~~~~~~~~~~~

With CHOP high and CLK at 4 MHz, VREF at slow crept into its 1% band only
about 36 us after VDD passed 2.7 V (1.096 V at 25 us, 1.147 V at 34 us, 1.163 V
at 50 us), against 6.8 us with CHOP low on the same extraction
(``signoff sim ... chop_startup --corner slow``, commit 28cae53). The cause
was the output chopper's overlap. A first guess, the input chopper's swap of
the pair's gates between na and nb (a 1.3 pF switched capacitor of about 100
kOhm between them), was not it: the creep went with the period of both
output positions on, which joined o1 to n1 (Clock cell, failures). Saved node
voltages of the run on commit 7bb0432 showed the core's nodes 40 mV apart at
14 us and 23 mV at 25 us while the mirror gate fell by only 34 mV a
microsecond. With the output chopper breaking before it makes, the chopped
power-up at slow settles in 13.6 us (design run on commit 0b62020), and the
row is met there.

Reruns of failed decks
~~~~~~~~~~~~~~~~~~~~~~

With the node shunts and a gmin of 1e-11 in place, the third CI run (commit
49402da) still lost the trim bench at every corner and the ripple bench at tt
and fast, each to one mismatch sample whose operating point no method of
ngspice found. Every one of those decks ran through with a gmin of 1e-10, or
of 1e-12, or with Sparse, with or without the shunts. The failures follow no
sample and no corner: any small change of the solver's options moves them. So
the trim, ripple and stopped-clock benches run a deck that fails once more with
Sparse and then with ngspice's own gmin of 1e-12 before the failure counts,
keep every attempt's log, and print ``retried_decks`` and each rerun deck. A
first ladder that began with ``gmin=1e-10`` failed the trim bench at every
corner in the fourth CI run (commit 00a5153): the rerun taps sat 0.15 to 0.19
mV off the confirmation at gmin 1e-11, more than the bench's 0.1 mV check
between tap and pin, because the junctions' gmin draws nanoamps from VREF's
100 kOhm. Sparse changes no figure.

Operating points with the clock cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the CI run of commit 7bb0432 the trim bench still lost a sample (24 at
tt) after every rerun, and on the extraction with the clock's new reset
sample 11 at tt failed in every form tried (KLU, Sparse, gmin 1e-12, without
the deck's starting guesses or shunts). Design runs of the trim bench's taps
deck (one operating point at 27 C and 3.3 V, tt) over the 30 seeds of the
extraction of this commit, each count the decks that found no operating point:

====================================================  ========
Variant of the taps deck                              failed
====================================================  ========
as the bench ran it (guesses, shunts, gmin 1e-11)     5 of 30
no guesses, no shunts, the [spice] options alone      5 of 30
the same with Sparse                                  3 of 30
the same, clock cell taken out, phase lines tied      0 of 30
clock cell in, its four line drivers out, lines tied  0 of 30
clock cell taken out, with the deck's shunts          3 of 30
clock cell taken out, guesses and shunts              7 of 30
no guesses, optran with the supplies ramped in 10 us  1 of 30
====================================================  ========

So the reference finds its operating point while the phase lines are fixed
levels, and often does not while the clock's gates drive them: on its way
ngspice passes through states where both positions of each chopper conduct,
and every failure ended in ngspice's transient method with "timestep too
small" at a Q2 unit. Neither a reset of the line drivers straight from
chop_b and chop_on (2 and 3 of 30 still failed) nor 1 GOhm from each of the
pair's gates to its input changed that, and the node shunts made it worse.
Each failing deck that was tried did find its operating point from starting
guesses of every node taken from a power-up transient of the same deck (the
supply ramped from 0 over 10 us, 40 us long), as sample 11 did. The reruns
of a failed deck therefore start with that (``gamlow_model.powerup``), then
the ramped transient operating point, Sparse and gmin 1e-12. In the CI run
of commit e05bbe6 the trim bench reran 14, 16 and 3 decks at tt, slow and
fast and lost none; the chopped trim lost sample 3 at slow, whose straight
trim deck found no operating point at the first point of its cold sweep
(32.5 C, still at 3.3 V) by any rerun, the power-up's guesses, taken at 27 C,
included. The cause inside ngspice is not found; the datasheet's application
notes give what a chip team's top level may need.

CPU time of the chopped mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clock cell and the choppers added 72 MOSFETs to the flat extraction of
the top. A chopped transient is set by the clock's edges: a 71 us chopped
power-up at tt took 8.5 minutes with KLU at reltol 1e-4 and 55,556 time points
(780 a microsecond, against about 20 with CHOP low), and a 5 us chopped run
from its operating point 29 s at reltol 1e-4 and 17 s at 1e-3 (design runs
on commit 45fb71d and cc71b7a). Run times in the CI run of commit 00a5153, in
CPU minutes over all runs of each bench, the longest run in brackets:

=================  ====  ============  ==================
Bench              Runs  CPU minutes   Longest run (min)
=================  ====  ============  ==================
chop_enable           9          75.8     16.5 (tt_chop_1)
chop_noise            3           4.7      3.3 (slow)
chop_startup          3          17.7      6.3 (fast)
enable               99          88.6      1.1 (fast_sample_14)
loop                  9           5.9      1.8 (slow)
model                 3           7.7      4.1 (slow)
noise                 3           1.3      0.9 (slow)
psrr                  3           2.5      1.7 (slow)
startup             114          36.3      0.5 (tt_t_ramp_100u)
startup_slow          3           1.6      0.5 (fast)
tempco                3           0.2      0.1 (slow)
trim                  3           7.2      2.5 (tt)
=================  ====  ============  ==================

The ripple, stopped-clock and chopped trim benches had not finished when the
session ended, so they are not in the table; chop_enable's longest run, 16.5
minutes, is the chopped EN sequence at tt. In the CI run of commit e05bbe6,
which ran every bench, the spec check took 3260 s; its trim bench reran 14,
16 and 3 decks at tt, slow and fast from the power-up's guesses and the
chopped trim 12 at tt and none at fast. CI misses its 30-minute aim (README). Chopped statistics over all 30 samples are
a make target (``make chop-statistics``), not part of CI; they were not run.
