Gamlow design notes
===================

These notes keep what went wrong while the first transistor-level circuit was
built, why, and what we changed. Figures are from the schematic with estimated
wire loads, run with ``signoff sim`` at one corner unless a note says
otherwise.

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
