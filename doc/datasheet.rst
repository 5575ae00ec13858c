Gamlow low-noise bandgap reference
==================================

Gamlow is a bandgap voltage reference hard block on IHP SG13G2. It sets the
full scale of a biopotential ADC in a wearable ECG and EEG chip and drives the
ADC's 5 pF reference input. Its main figure is the output noise density at
100 Hz, inside the signal band. It runs from 2.7 to 3.6 V over -40 to 85 C.
A six-bit code on TRIM5 to TRIM0, set once at test, trims VREF in steps of
about 0.12%. Every figure in the electrical characteristics is untrimmed, at
code 000000, and the trim section gives the trimmed accuracy.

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
          │        gamlow_mirror (cascoded sg13_hv PMOS, legs 4:1:1, rppd in every source)
          │          leg 1: 4 Iu      leg 2: Iu        leg 3: Iu
     gamlow_amp          │               │                 │
     two-stage Miller    na              nb              VREF ──┬── VREF pin
     inn = na ◄──────────┤               R1                R2    │
     inp = nb ◄──────────┼───────────────┤                 │   5 pF ADC input
     out ──► gate        Q1 (4 inst.)    Q2 (32 inst.)    Q3 (4 inst.) with Ra, Rb
          │
    gamlow_startup: senses mirror current on gate, kicks na until the loop runs
    gamlow_enable:  EN buffer; parks gate at VDD and pulls VREF to VSS while EN is low
    gamlow_clock:   CHOP buffer, CLK gate, divide-by-two and the choppers' phases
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
   * - TRIM5 to TRIM0
     - input
     - trim code, two's complement from -32 to +31 with TRIM5 the sign bit;
       static CMOS levels on VDD, 000000 is the untrimmed design
   * - CHOP
     - input
     - high chops the error amplifier (see Chopping); low is the
       continuous-time amplifier of every figure in the electrical
       characteristics; static CMOS level on VDD
   * - CLK
     - input
     - chopping clock, 2 to 4 MHz, duty cycle 30 to 70%, CMOS levels on VDD
       with rise and fall times of at most 5 ns; the choppers run at CLK/2;
       gated off at its first stage while EN or CHOP is low, so it may run
       then; the pin carries 13.1 fF of wiring to the other nets in the
       extracted layout (Magic's extraction of commit 0950690) and the gates
       of one NMOS and one PMOS of the clock gate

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

Every figure comes from the CI run of commit 49402da (``.ci/run`` on a clean
clone, stopped after its benches of the reference had run), with CHOP low and
TRIM at 000000, unless the source says otherwise; a source marked (e05bbe6)
names the CI run of that commit, after the clock cell's reset and output gap
were changed. The rows without a mark were checked against that run and did
not move by more than their last digit, where that run prints them.
"Extracted layout" means the C-only extraction of each drawn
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
     - 0.554
     - 0.642
     - 0.724
     - at most 1.5
     - extracted layout; also on the whole drawn reference in the layout
       configuration
   * - Output noise (uVrms)
     - 0.5 to 150 Hz
     - 14.6
     - 17.2
     - 19.7
     - at most 20 (stretch), met
     - extracted layout
   * - VREF (V)
     - no mismatch
     - 1.1603
     - 1.1654
     - 1.1684
     - 1.10 to 1.25 at tt
     - extracted layout
   * - VREF (V)
     - 30 mismatch samples at each corner
     - 1.1469
     - 1.1654
     - 1.1840
     - 1.067 to 1.2875
     - extracted layout (e05bbe6)
   * - VREF sigma (mV)
     - 30 mismatch samples, tt
     -
     - 6.66
     -
     - at most 4 (stretch), missed
     - extracted layout (e05bbe6)
   * - Temperature coefficient (ppm/C)
     - box method, -40 to 85 C
     - 10.6
     - 10.6
     - 27.7
     - at most 50
     - extracted layout
   * - Supply rejection (dB)
     - 100 Hz
     - 87.2
     - 89.2
     - 89.6
     - at least 50
     - extracted layout
   * - Supply rejection (dB)
     - 1 kHz
     - 67.2
     - 69.2
     - 69.8
     - none
     - extracted layout
   * - Supply rejection (dB)
     - 10 kHz
     - 44.8
     - 48.3
     - 49.5
     - none
     - extracted layout
   * - Settling time (us)
     - to 1%, from VDD at 2.7 V, 10 us ramp
     - 5.2
     - 5.7
     - 6.8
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
     - 8.2
     - at most 20 (project row)
     - extracted layout
   * - Settling time (us)
     - to 1%, from EN rising, steady supply
     - 5.7
     - 9.3
     - 15.2
     - at most 20
     - extracted layout
   * - Settling time (us)
     - EN rising, 30 mismatch samples
     - 5.7
     - 9.4
     - 15.4
     - at most 20 (project row)
     - extracted layout (e05bbe6)
   * - Overshoot (%)
     - power-up, ramps of 10 us to 1 ms
     - 0.03
     - 0.83
     - 4.14
     - at most 10 (project row)
     - extracted layout
   * - Overshoot (%)
     - EN rising
     - 0.79
     - 1.21
     - 1.31
     - at most 10 (project row)
     - extracted layout
   * - Lowest of na and nb (V)
     - power-up with EN low, two EN rises and a fall
     - -0.031
     - -0.031
     - -0.024
     - at least -0.2 (project row)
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
     - 1.6
     - 1.9
     - 3.2
     - at most 200 at fast
     - extracted layout, with 1 TOhm node shunts (e05bbe6)
   * - Supply current (nA)
     - EN at 0.3 VDD
     - 268
     - 1864
     - 3469
     - none
     - extracted layout
   * - Loop phase margin (degrees)
     - amplifier through mirror and core
     - 72.2
     - 73.9
     - 73.9
     - at least 45
     - extracted blocks
   * - Output noise density (uV/rtHz)
     - 100 Hz, model
     - 0.552
     - 0.641
     - 0.723
     - none
     - model, fed by the extracted blocks
   * - Model against transistors (%)
     - 100 Hz noise density
     - 0.17
     - 0.19
     - 0.24
     - at most 15 at tt; project row at every corner
     - model and extracted layout
   * - Area (mm2)
     - drawn top cell, 278.7 x 440.8 um
     -
     - 0.1228
     -
     - none
     - layout


The supply current row of the specification binds at tt alone. At fast it is
66.2 uA, because the unit current is PTAT.

Trim
----

TRIM5 to TRIM0 select a tap on a string of 64 equal segments at the top of R2,
so the code moves the PTAT term (R2/R1) VT ln 32 alone. The code is two's
complement, TRIM5 the sign bit, and 000000 is the untrimmed design of the
electrical characteristics:

.. code-block:: text

   code = -32 TRIM5 + 16 TRIM4 + 8 TRIM3 + 4 TRIM2 + 2 TRIM1 + TRIM0
   VREF(code) = VREF(000000) + code x step,   step = Rseg x I3, about 1.43 mV

**Procedure.** Trim each die once, at 27 C and 3.3 V with EN high, to VTRIM =
1.1635 V:

1. With TRIM at 000000, measure VREF0 at the pin.
2. Set code = round((VTRIM - VREF0) / (0.00123 VREF0)), limited to -32 to +31,
   and write its six bits.
3. Measure VREF at that code and at the codes one above and one below, and
   keep the one nearest VTRIM.

A resistor string is monotonic, so the last step needs at most one move.
Program the chosen word into the one-time memory that drives the TRIM pins.
They are static CMOS inputs on VDD and draw no current.

The trim bench trims 30 fixed-seed mismatch samples at each corner's process
in the same way: one operating point at 27 C and 3.3 V reads every tap, the
code nearest VTRIM is confirmed at the pin, and the trimmed die is swept from
85 C to -40 C at the corner's supply. The model predicts the same figure from
its block parameters (see Model of errors and noise). Figures from the CI run
named in the electrical characteristics.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 14 20

   * - Figure
     - tt
     - slow
     - fast
     - Limit
     - Source
   * - Trimmed error (%), bench
     - 0.177
     - 0.176
     - 0.193
     - at most 0.25 (project row)
     - extracted layout
   * - Trimmed error (%), model
     - 0.208
     - 0.182
     - 0.180
     - none
     - model, fed by the extracted blocks
   * - Largest step (%), bench
     - 0.130
     - 0.129
     - 0.131
     - at most 0.15 (project row)
     - extracted layout
   * - Step (%), model
     - 0.123
     - 0.121
     - 0.125
     - none
     - model
   * - Range down, least of 30 samples (%)
     - -3.89
     - -3.83
     - -3.95
     - at most -3.4 (project row)
     - extracted layout
   * - Range up, least of 30 samples (%)
     - +3.75
     - +3.70
     - +3.81
     - at least +3.3 (project row)
     - extracted layout
   * - Range (%), model
     - -3.94 to +3.82
     - -3.88 to +3.76
     - -4.01 to +3.89
     - none
     - model
   * - Steps that do not rise
     - 0
     - 0
     - 0
     - none allowed (project row)
     - extracted layout
   * - Codes chosen, bench
     - -9 to +10
     - -13 to +6
     - -6 to +13
     - -32 to +31
     - extracted layout
   * - Codes chosen, model
     - -15 to +4
     - -20 to 0
     - -12 to +6
     - -32 to +31
     - model
   * - VREF at 000000, 27 C, 3.3 V, no mismatch (V)
     - 1.16541
     - 1.17161
     - 1.16186
     - none
     - extracted layout

Trimmed error is the largest distance of VREF from VTRIM over -40 to 85 C and
the 30 samples, in percent of VTRIM. Range and step are in percent of VREF at
code 000000, from every sample's taps and from a code sweep at the pin of the
die without mismatch. The benches run with TRIM held at a code through 10 kOhm
from VDD, and at both ends of the range (-32 and +31) power-up and the EN rise
keep the limits of the untrimmed rows:

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 12

   * - Figure, at codes -32 and +31
     - tt
     - slow
     - fast
     - Limit
   * - Settling time, power-up on a 10 us ramp (us)
     - 4.75, 4.91
     - 4.76, 5.07
     - 4.59, 4.69
     - at most 20
   * - Overshoot, power-up on a 10 us ramp (%)
     - 0.19, 0.14
     - 0.77, 0.42
     - 4.51, 3.86
     - at most 10
   * - Settling time, worse EN rise (us)
     - 8.06, 8.10
     - 13.27, 13.37
     - 5.56, 5.49
     - at most 20
   * - Overshoot, worse EN rise (%)
     - 3.74, 2.93
     - 3.82, 3.32
     - 2.81, 1.78
     - at most 10

The model predicts the trimmed error within 0.03% of the bench at every
corner, but chooses codes about four to six lower. Its 30 samples of the core
alone have a mean VREF 4.8 mV above the nominal at tt, where the bench's 30
samples of the whole reference lie 0.24 mV below it; the two draw different
samples, and we have not found whether more lies behind the difference.

Chopping
--------

With CHOP high and CLK running, the error amplifier is chopped at CLK/2: an
input chopper swaps the pair's gates between na and nb, and an output chopper
swaps the pair's drains, each shared with one load device, between the load's
diode node and the second stage's input, on the same phases. The amplifier's
flicker noise and offset move to the chopping frequency, and the mirror's legs
2 and 3 set the in-band noise. With CHOP low the choppers stay straight and the
amplifier is the continuous-time one of the electrical characteristics, whose
figures are all taken with CHOP low. The clock cell divides CLK by two, so the
choppers run at 50% duty whatever CLK's duty, and its first stage is gated by
EN and CHOP, so a running CLK draws no current from VDD while either is low.
Its driver still charges the CLK pin's capacitance on every edge.

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the chopped noise is an estimate from .noise: the model sums the
blocks' noise with the amplifier's input-referred flicker noise replaced by its
white floor (the lowest density up to 1 MHz, about 37 nV/rtHz), and its
unchopped sum is checked against the whole reference's .noise. Settle time
and overshoot with CHOP high are read after VREF is averaged over whole
chopping periods. Figures from the CI run of commit e05bbe6, on the extracted
layout, unless the source names another run.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 16 20

   * - Figure, CHOP high, CLK 4 MHz
     - tt
     - slow
     - fast
     - Limit (project rows)
     - Source
   * - Output noise at 100 Hz (uV/rtHz), estimate
     - 0.293
     - 0.267
     - 0.316
     - at most 0.45
     - model from .noise of the extracted blocks
   * - Output noise 0.5 to 150 Hz (uVrms), estimate
     - 5.94
     - 4.98
     - 6.82
     - at most 12; the specification's stretch row of 20 is met
     - model from .noise of the extracted blocks
   * - VREF after power-up (V)
     - 1.1633
     - 1.1671
     - 1.1579
     - 1.067 to 1.2875
     - extracted layout
   * - Settling from VDD at 2.7 V, 10 us ramp (us)
     - 9.0
     - 13.6
     - 6.7
     - at most 20
     - extracted layout
   * - Settling from EN rising (us)
     - no figure
     - no figure
     - no figure
     - at most 20; the transient stops in ngspice (application notes)
     - extracted layout
   * - Supply current (uA)
     - 49.7
     - 32.2
     - 70.7
     - at most 50 at tt
     - extracted layout
   * - Supply current, EN low, CLK running (nA)
     - no figure
     - no figure
     - no figure
     - at most 200 (CHOP low: 1.9, 0.47, 3.6)
     - extracted layout
   * - Ripple at the pin, worst of 3 samples (uVpp)
     - 375 at CLK 2 MHz, 198 at 4 MHz
     - 208, 131
     - 561, 260
     - at most 1000
     - extracted layout
   * - VREF, stopped clock, both positions, 30 samples (V)
     - 1.1509 to 1.1841
     - 1.1568 to 1.1829
     - 1.1433 to 1.1827
     - 1.067 to 1.2875
     - extracted layout
   * - Trimmed error, chopped, 30 samples (% of VTRIM)
     - 0.152
     - no figure
     - 0.172
     - at most 0.25; slow lost one sample
     - extracted layout
   * - Loop phase margin, clock stopped, both positions (degrees)
     - 74.1
     - 73.4
     - 72.4
     - at least 45
     - extracted blocks

**Clock.** CLK must run while CHOP is high. A stopped clock leaves the
choppers in whichever position they were in, both valid and with the loop
closed; the reference then carries the amplifier's offset of that position,
4.9 Vos, and a part trimmed chopped moves by half the difference between the
positions (up to 7.5 mV between the positions over 30 samples at tt, so up
to 3.8 mV). CHOP may be toggled while the reference runs; how VREF settles
after a CHOP edge has no figure yet, because the project's transient of it
stops in ngspice (application notes).

**Trim in chopped mode.** A part is trimmed in the mode it will run in. For a
chopped part, set CHOP high with CLK at its working frequency before step 1 of
the trim procedure; the chopped VREF is the mean of the two positions. A part
trimmed with CHOP low and run chopped moves by 4.9 times its offset
(about 1.4 mV sigma), and the reverse.

**Ripple.** The chopped offset and the switches' charge leave a ripple at fch
on VREF, set by VREF's own pole with the 5 pF load. An ADC that samples VREF
synchronously with CLK sees a constant error; one that does not must accept
the ripple or filter VREF.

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
compares. For the trim it reads one step of the string from a deck of the trim
cell, trims each sample at 27 C to VTRIM, and carries the sample's non-PTAT
terms (the VBE multiplier's ratio and the amplifier's offset) and the
quantisation over temperature along the nominal curve. The start-up and enable
blocks are left out of the model. The table gives the model against the
transistors from the CI runs named in the electrical characteristics. The transistors' VREF and noise come
from the noise bench, the box coefficient from tempco, the spread from
startup's 30 samples and the trimmed error from the trim bench.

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
     - 1.16541
     - 1.16541
     - 1.16843
     - 1.16845
     - 1.16036
     - 1.16034
   * - Box coefficient (ppm/C)
     - 10.5
     - 10.6
     - 27.6
     - 27.7
     - 11.0
     - 11.2
   * - VREF sigma (mV)
     - 6.74
     - 7.87
     - 5.38
     - not measured
     - 7.97
     - not measured
   * - Noise at 100 Hz (uV/rtHz)
     - 0.641
     - 0.642
     - 0.552
     - 0.554
     - 0.723
     - 0.724
   * - Noise 0.5 to 150 Hz (uVrms)
     - 17.2
     - 17.2
     - 14.5
     - 14.6
     - 19.6
     - 19.7
   * - Trimmed error (%)
     - 0.176
     - not measured
     - 0.216
     - not measured
     - 0.209
     - not measured

The model's spectrum lies within 0.3% of the transistors' from 0.1 Hz to
10 kHz at every corner. The model's sigma is the root sum of squares of the
core's spread (6.42 mV at tt), the mirror ratios' (0.40 mV) and the amplifier
offset's (2.07 mV); the two sigmas draw different samples, so they agree only
to within the spread of a 30-sample estimate (about 13%). The model's gains at tt are
4.89 V/V from the amplifier's offset and 0.130, -0.579 and 0.450 V per unit
ratio error of legs 1, 2 and 3.

Share of each source in the output noise at 100 Hz, from the model at tt:

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Source
     - nV/rtHz at VREF
   * - amplifier, referred to its input
     - 599
   * - mirror leg 2
     - 300
   * - mirror leg 3
     - 233
   * - R1, Q1 and Q2 (between the amplifier's inputs)
     - 100
   * - R2, Ra, Rb and Q3
     - 72
   * - mirror leg 1
     - 34

Typical performance
-------------------

The plots were made by ``scripts/plots.py`` (the last step of ``make
plots``) from the bench runs of the CI run of commit e05bbe6 on the extracted
layout; the dashed noise curves are the model's.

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

.. figure:: chop_spectrum.png

   Chopped output noise at tt, slow and fast, an estimate from .noise of the
   extracted blocks (bench chop_noise), with the CHOP-low spectra dotted.

.. figure:: chop_ripple.png

   Chopping ripple at the VREF pin at tt, CLK 2 and 4 MHz, on sample 16,
   whose amplifier offset (0.65 mV) is the largest of the 30, extracted
   layout.

Layout
------

Each block is its own drawn cell, made by a KLayout Python script from the
kit's PCells. The top cell ``gamlow`` has the trim cell, the core and the
mirror side by side above the amplifier, with the start-up below the mirror
and the enable in the amplifier's spare corner, and wires them over one
routing channel between the rows. Every port is on the left edge, the TRIM
pins and EN apart from VREF. The drawn reference passes the kit's DRC and LVS
in the layout configuration. The top takes 0.1228 mm2 (278.7 x 440.8 um,
from the drawn top of commit e05bbe6), with the clock cell in a row of its
own below the channel; before the chopped mode it took 0.108 mm2
(gamlow.area_um2 of the layout configuration in the CI run of commit
5d6badd).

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
     - 267.8 x 403.2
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
     - PMOS input pair of 80/7 um and NMOS load of 24/40 um, each
       common-centroid with dummies; 7 uA second stage; 5 pF Miller capacitor
       with an 80 kOhm nulling resistor; supply feedforward into the load
       diode; rhigh bias, cascode bias and disable clamps
     - 265.3 x 142.0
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

**Load.** VREF is the root of the trim cell's tap tree, on a tap of the string
above R2 and the VBE multiplier, fed by a mirror leg. Its DC source resistance
at code 000000 is 103 kOhm at tt and 95 to 117 kOhm over the corners (VREF's
drop under a 100 nA load at the operating point of the flat extraction, the
supply rejection bench's circuit with ``signoff sim`` decks on commit 104cd89):
R2 of 80 kOhm, the multiplier and the six switches in series. Any DC current
drawn from VREF lowers it by that resistance times the current; 100 nA takes
10.3 mV (0.88%) off VREF at tt. The load must draw no DC current, and leakage
on the VREF net must stay in the low nanoamps. The figures here hold for the
5 pF reference input; a larger capacitor adds a pole at 1/(2 pi 103 kOhm C) and
slows settling.

**Enable.** EN is a CMOS input for full-swing levels. With EN at VSS the
reference draws 3.1 nA at most (fast, in a simulation with 1 TOhm on every
node). EN between the rails is not an off
state to rely on: at 0.3 VDD the reference stays off, with VREF pulled to VSS,
but the EN buffer conducts and the supply current is 0.27 to 3.5 uA over the
corners. Drive EN from a logic output on the same VDD.

**Start-up and supply ramps.** A three-transistor start-up kicks na until
mirror current appears and then releases. On ramps of 10 us to 1 ms VREF is
within 1% of final at most 8.2 us after VDD passes 2.7 V, with an overshoot of
at most 4.1%. After EN rises on a steady supply it settles within 15.2 us
(15.4 us over the mismatch samples), with an overshoot of at most 1.3%. With
CHOP high the chopped power-up and EN rise settle more slowly (Chopping). At
trim codes -32 and +31 the same limits hold (trim section). Faster ramps than
10 us and non-monotonic supplies were not simulated.

**Trim pins.** TRIM5 to TRIM0 each drive two gates of a bit buffer inside the
block and draw no DC current at full CMOS levels. Hold them static from the
one-time memory; the benches drive them through 10 kOhm from VDD or VSS.

**CHOP and CLK.** CHOP drives the gates of a buffer like EN's and CLK one
gate of the clock cell's first stage; neither may float. CLK may run while EN
or CHOP is low, and then draws nothing from VDD. With CHOP high, CLK must run
between 2 and 4 MHz. The chopped supply current at tt is about 3.4 uA above
the continuous one at CLK 4 MHz, most of it in the clock cell's wiring.
That figure is for the benches' 5 ns CLK edges. Slower edges add crowbar
current in the clock gate and can take the chopped supply current past 50 uA
at tt.

**Simulating the block.** In ngspice 45 the whole reference's operating point
with CHOP low is not found for some mismatch samples (5 of 30 at tt in design
runs on the extraction) by any of ngspice's methods, while the same samples
power up in a transient; with the chopper phase lines held at fixed levels
all 30 are found. With EN at VSS it is not found at tt even without
mismatch. A top level that finds no operating point can take its
starting guesses from a power-up transient of the same circuit (every node's
level at its end), or let ngspice's transient operating point ramp the
supplies (optran with a 10 us ramp), which found 29 of the 30. 1 TOhm node
shunts with a gmin of 1e-11, which the project's power-up and chopped decks
still carry, made the operating point fail more often, not less. With CHOP
high, the project's chopped EN sequence stopped at every corner ("timestep
too small" at a Q2 unit) as the reference started with the clock running,
at the EN rise or at the CHOP fall (design runs on commit 5bdbf2b), while
the chopped power-up on a supply ramp ran at every corner. No form of that
sequence that ngspice runs through is known yet; an earlier CI run also
stopped at a CHOP rise. A stopped clock is set up by the divider's node voltages and
an operating point found by the transient method alone (design notes).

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
