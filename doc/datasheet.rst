Gamlow low-noise bandgap reference
==================================

Gamlow is a bandgap voltage reference hard block on IHP SG13G2. It sets the
full scale of a biopotential ADC in a wearable ECG and EEG chip and drives the
ADC's 5 pF reference input. Its main figure is the output noise density at
100 Hz, inside the signal band. It runs from 2.7 to 3.6 V over -40 to 85 C and
has no trim, so every figure here is untrimmed.

The bipolar core combines a 1:8 emitter-area ratio with a 4:1 branch-current
ratio. Q1 is one unit carrying four units of current and Q2 is eight units
under R1 carrying one, so R1 sees VT ln 32. Q3 in the output leg is a VBE
multiplier (k = 1 + Ra/Rb = 1.125), so

.. code-block:: text

   VREF = k VBE3 + (R2/R1) VT ln 32,   R2/R1 = 4.5

and the amplifier's offset and noise reach VREF multiplied by about 4.9 rather
than the eight of a 1:8 core with equal currents. A bipolar unit is four
npn13G2 instances, because the kit draws its area mismatch per instance.

Block diagram
-------------

.. code-block:: text

    VDD ──┬───────────────┬──────────────────────────────────┬────────────
          │        gamlow_mirror (cascoded sg13_hv PMOS, legs 4:1:1)
          │          leg 1: 4 Iu      leg 2: Iu        leg 3: Iu
     gamlow_amp          │               │                 │
     two-stage Miller    na              nb              VREF ──┬── VREF pin
     inn = na ◄──────────┤               R1                R2    │
     inp = nb ◄──────────┼───────────────┤                 │   5 pF ADC input
     out ──► gate        Q1 (4 inst.)    Q2 (32 inst.)    Q3 (4 inst.) with Ra, Rb
          │
    gamlow_startup: senses mirror current on gate, kicks na until the loop runs
    gamlow_enable:  EN buffer; parks gate at VDD and pulls VREF to VSS while EN is low
    VSS ──┴───────────────┴───────────────┴──────────────────┴────────────

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 12 60

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - 2.7 to 3.6 V
   * - VSS
     - ground
     - ground and substrate
   * - EN
     - input
     - high (VDD) turns the reference on, low (VSS) turns it off
   * - VREF
     - output
     - about 1.165 V for a capacitive load with no DC current

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 30

   * - Condition
     - Min
     - Max
     - Note
   * - Supply VDD
     - 2.7 V
     - 3.6 V
     - monotonic ramps from 10 us to 1 ms were simulated
   * - Temperature
     - -40 C
     - 85 C
     -
   * - Load on VREF
     - 5 pF
     - 5 pF
     - the ADC's reference input, a cap_cmim in every bench; no DC load
   * - EN high
     - VDD
     - VDD
     - driven through 10 kOhm with 100 ns edges in the benches
   * - EN low
     - VSS
     - VSS
     - off current is specified at VSS; see the application notes for 0.3 VDD

Electrical characteristics
--------------------------

Every figure comes from ``make signoff`` on commit 7302290 on 2026-12-25
(``signoff run`` of both configurations, both SIGNOFF PASS), unless the source
says otherwise. "Extracted layout" means the C-only extraction of each drawn
cell, with selft=0 put back on the npn13G2 instances of the core and the top.
Benches that place ``gamlow`` simulate its flat extraction, and the loop and
model benches simulate the extracted blocks. The corners are tt (3.3 V, 27 C),
slow (ss MOS, wcs passives and bipolars, 2.7 V, -40 C) and fast (ff MOS, bcs
passives and bipolars, 3.6 V, 85 C). Typ is the tt figure; min and max are
taken over the three corners and, where the conditions say so, over 30
fixed-seed mismatch samples at each corner.

.. list-table::
   :header-rows: 1
   :widths: 22 20 8 8 8 14 20

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Source
   * - Output noise density (uV/rtHz)
     - 100 Hz, from .noise
     - 0.618
     - 0.730
     - 0.827
     - at most 1.5
     - extracted layout; also on the whole drawn reference in the layout
       configuration
   * - Output noise (uVrms)
     - 0.5 to 150 Hz
     - 16.6
     - 19.9
     - 22.8
     - at most 20 (stretch), missed at fast
     - extracted layout
   * - VREF (V)
     - no mismatch
     - 1.1602
     - 1.1654
     - 1.1685
     - 1.10 to 1.25 at tt
     - extracted layout
   * - VREF (V)
     - 30 mismatch samples at each corner
     - 1.1397
     - 1.1654
     - 1.1795
     - 1.067 to 1.2875
     - extracted layout
   * - VREF from typical (%)
     - corners and mismatch
     - -2.21
     -
     - +1.21
     - within 3
     - extracted layout
   * - VREF sigma (mV)
     - 30 mismatch samples
     - 6.12
     - 7.75
     - 9.17
     - at most 4 at tt (stretch), missed
     - extracted layout
   * - Temperature coefficient (ppm/C)
     - box method, -40 to 85 C
     - 7.6
     - 13.6
     - 33.5
     - at most 50
     - extracted layout
   * - Supply rejection (dB)
     - 100 Hz
     - 72.4
     - 91.1
     - 91.1
     - at least 50
     - extracted layout
   * - Supply rejection (dB)
     - 1 kHz
     - 70.6
     - 75.0
     - 75.0
     - none
     - extracted layout
   * - Supply rejection (dB)
     - 10 kHz
     - 46.6
     - 52.5
     - 54.3
     - none
     - extracted layout
   * - Settling time (us)
     - to 1%, from VDD at 2.7 V, 10 us ramp
     - 4.6
     - 4.9
     - 6.7
     - at most 20
     - extracted layout
   * - Settling time (us)
     - 1 ms ramp
     - 0
     - 0
     - 0
     - at most 20
     - extracted layout
   * - Settling time (us)
     - ramps of 10, 31.6, 100, 316 us and 1 ms
     - 0
     - 8.2
     - 9.6
     - at most 20 (project row)
     - extracted layout
   * - Settling time (us)
     - to 1%, from EN rising, steady supply
     - 6.0
     - 7.5
     - 14.9
     - at most 20
     - extracted layout
   * - Settling time (us)
     - EN rising, 30 mismatch samples
     - 5.95
     - 7.5
     - 15.5
     - at most 20 (project row)
     - extracted layout
   * - Overshoot (%)
     - power-up, 10 us ramp
     - 0.4
     - 0.4
     - 6.5
     - at most 10 (project row)
     - extracted layout
   * - Overshoot (%)
     - EN rising
     - 1.6
     - 7.2
     - 7.2
     - at most 10 (project row)
     - extracted layout
   * - Supply current (uA)
     - EN high, settled
     - 29.5
     - 45.9
     - 66.2
     - at most 50 at tt
     - extracted layout
   * - Supply current (nA)
     - EN at VSS
     - 0.010
     - 0.018
     - 0.51
     - at most 200 at fast
     - extracted layout
   * - Supply current (nA)
     - EN at 0.3 VDD
     - 267
     - 1862
     - 3467
     - none
     - extracted layout
   * - Loop phase margin (degrees)
     - amplifier through mirror and core
     - 55.2
     - 57.4
     - 57.4
     - at least 45
     - extracted blocks
   * - Output noise density (uV/rtHz)
     - 100 Hz, model
     - 0.636
     - 0.729
     - 0.826
     - none
     - model, fed by the extracted blocks
   * - Model against transistors (%)
     - 100 Hz noise density
     - 0.11
     - 0.11
     - 2.82
     - at most 15 at tt; project row at every corner
     - model and extracted layout
   * - Area (mm2)
     - drawn top cell, 647.7 x 224.6 um
     -
     - 0.1455
     -
     - none
     - layout

The supply current row of the specification binds at tt alone. At fast it is
66.2 uA, and 58.2 uA at the hot corner with 2.7 V (Gamlow at the crossing
corners), because the unit current is PTAT.

Model of errors and noise
-------------------------

The Python model in gamlow_model builds VREF from its parts and the output
noise as the sum in power of each source times its gain squared. Its command
bench simulates the extracted blocks at the corner and takes every parameter
from them: the core with an ideal loop over temperature (VBE1 - VBE2, R1, R2,
Ra, Rb, VBE3 and Q3's current gain, and the core's own noise), the amplifier
and the mirror at the core's operating point (the offset in the loop, each
leg's ratio and current noise, the amplifier's input-referred noise), and 30
mismatch samples of each block. It then runs the whole reference's .noise and
compares. The start-up and enable blocks are left out of the model. The table gives the model against the transistors from the same
sign-off run. The transistors' VREF and noise come from the noise bench, the
box coefficient from tempco and the spread from startup's 30 samples.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 12 12

   * - Figure
     - tt model
     - tt extracted
     - slow model
     - slow extracted
     - fast model
     - fast extracted
   * - VREF (V)
     - 1.1654
     - 1.1654
     - 1.1685
     - 1.1685
     - 1.1602
     - 1.1602
   * - Box coefficient (ppm/C)
     - 12.9
     - 13.6
     - 33.3
     - 33.5
     - 7.8
     - 7.6
   * - Sigma of VREF, 30 samples (mV)
     - 7.44
     - 7.75
     - 5.83
     - 6.12
     - 8.87
     - 9.17
   * - Noise at 100 Hz (uV/rtHz)
     - 0.729
     - 0.730
     - 0.636
     - 0.618
     - 0.826
     - 0.827
   * - Noise 0.5 to 150 Hz (uVrms)
     - 19.9
     - 19.9
     - 17.1
     - 16.6
     - 22.8
     - 22.8

The model's spectrum lies within 0.2% of the transistors' from 0.1 Hz to
10 kHz at tt and fast, and 1 to 3% above it at slow. The model's sigma is the
root sum of squares of the core's spread (7.30 mV at tt), the mirror ratios'
(0.56 mV) and the amplifier offset's (1.41 mV); the two sigmas draw different
samples, so they agree only to within the spread of a 30-sample estimate
(about 13%). The model's gains at tt are 4.89 V/V from the amplifier's offset
and 0.130, -0.579 and 0.450 V per unit ratio error of legs 1, 2 and 3.

Share of each source in the output noise at 100 Hz, from the model at tt:

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Source
     - nV/rtHz at VREF
   * - amplifier, referred to its input
     - 606
   * - mirror leg 2
     - 299
   * - mirror leg 3
     - 232
   * - R1, Q1 and Q2 (between the amplifier's inputs)
     - 118
   * - R2, Ra, Rb and Q3
     - 76
   * - mirror leg 1
     - 34

Typical performance
-------------------

The plots were made by ``make plots`` from bench runs of the extracted layout
on the sources of commit 7302290; the dashed noise curves are the model's.

.. figure:: vref_temperature.png

   VREF against temperature at tt, slow and fast, extracted layout.

.. figure:: noise_spectrum.png

   Output noise density at tt, slow and fast, extracted layout, with the
   model's spectrum dashed.

.. figure:: psrr.png

   Supply rejection from VDD to VREF, extracted layout.

.. figure:: startup.png

   Power-up on a 10 us ramp and the enable sequence at tt, extracted layout.
   The enable sequence ends with EN at 0.3 VDD.

.. figure:: vref_histogram.png

   VREF over the 30 mismatch samples at tt, extracted layout.

Layout
------

Each block is its own drawn cell, made by a KLayout Python script from the
kit's PCells. The top cell ``gamlow`` has the trim cell, the core and the
mirror side by side above the amplifier, with the start-up below the mirror
and the enable in the amplifier's spare corner, and wires them over one
routing channel between the rows. Every port is on the left edge, the TRIM
pins and EN apart from VREF. The drawn reference passes the kit's DRC and LVS
in the layout configuration.

.. figure:: gamlow_layout.png

   The drawn top cell ``gamlow``.

.. list-table::
   :header-rows: 1
   :widths: 16 60 16

   * - Cell
     - Contents
     - Size (um)
   * - gamlow
     - trim cell, core and mirror above the amplifier, one Metal4 track a net
       in a channel between them
     - 267.8 x 396.3
   * - gamlow_core
     - Q1, Q2, Q3 and 30 dummy npn13G2 instances in a 7 x 10 array (Q1 and Q3
       about the centre, Q2 around them, dummies as the ring); R1 and R2
       interleaved in one rppd row and Ra and Rb in another, each row with end
       dummies
     - 98.9 x 220.2
   * - gamlow_mirror
     - sg13_hv PMOS units of 20/20 um in one common-centroid row, each under
       its 20/1 um cascode
     - 195.2 x 54.6
   * - gamlow_amp
     - PMOS input pair of 80/7 um and NMOS load of 12/40 um, each
       common-centroid with dummies; 8 uA second stage; 5 pF Miller capacitor
       with an 80 kOhm nulling resistor; supply feedforward into the load
       diode; rhigh bias, cascode bias and disable clamps
     - 265.3 x 135.1
   * - gamlow_startup
     - mirror-current sense, bias pull-down and a kick into na
     - 53.5 x 14.3
   * - gamlow_enable
     - two-inverter EN buffer, gate parking PMOS and VREF discharge NMOS
     - 36.0 x 14.3
   * - gamlow_trim
     - 64 rppd segments in one row with end dummies, a six-level tree of
       sg13_hv NMOS switches and the TRIM bit buffers
     - 211.4 x 58.2

Application notes
-----------------

**Load.** VREF is the top of R2 above the VBE multiplier, fed by a mirror leg.
Its DC source resistance is 87 kOhm at tt (79 to 95 kOhm over the corners, from
the model's parameters: R2 of 80 kOhm plus the multiplier), so any DC current
drawn from VREF lowers it by that resistance times the current. A load of
100 nA takes 8.7 mV (0.75%) off VREF. The load must draw no DC current, and
leakage on the VREF net must stay in the low nanoamps. The figures here hold
for the 5 pF reference input; a larger capacitor adds a pole at
1/(2 pi 87 kOhm C) and slows settling.

**Enable.** EN is a CMOS input for full-swing levels. With EN at VSS the
reference draws 0.51 nA at most (fast). EN between the rails is not an off
state to rely on: at 0.3 VDD the reference stays off, with VREF pulled to VSS,
but the EN buffer conducts and the supply current is 0.27 to 3.5 uA over the
corners. Drive EN from a logic output on the same VDD.

**Start-up and supply ramps.** A three-transistor start-up kicks na until
mirror current appears and then releases. On ramps of 10 us to 1 ms VREF is
within 1% of final at most 9.6 us after VDD passes 2.7 V, with an overshoot of
at most 6.5%. After EN rises on a steady supply it settles within 14.9 us
(15.5 us over the mismatch samples), with an overshoot of at most 7.2%. Faster
ramps than 10 us and non-monotonic supplies were not simulated.

**Bipolar model range.** The npn13G2 card states a fitted VBE range of 0.65 to
0.96 V. From the model bench's core runs of the extracted core, Q2's instances
(0.16 uA each at tt) sit at 0.617 V at tt and 0.525 V at fast, and Q3's and
Q1's at 0.588 and 0.636 V at fast, so these figures rely on the card outside
its fitted range: VREF, its temperature coefficient and the PTAT term most of
all. At slow every device is inside the range (Q2 at 0.719 V).

**Noise.** The output noise is 1/f dominated below about 1 kHz (see the
spectrum). The amplifier's input pair and load and mirror legs 2 and 3 set
most of it, and the 0.5 to 150 Hz integral in uVrms is about 27 times the
100 Hz density in uV/rtHz. No filter follows VREF inside the block.
