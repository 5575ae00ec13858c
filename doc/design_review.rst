Gamlow design review
====================

Before any design work the plan was reviewed by readers who had no part in it.
They worked concrete cases through the plan by hand and reported the faults
they could show. A second set of cases came later from reading the plan and the
specification. This table keeps every finding, the fix we made, and the run
that covers it. Every result below is from the schematic (first-cut
transistors with estimated wire loads), in the sign-off run named in the
README unless the row names another run.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 20 22 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1
     - With the npn13G2 card, VBE3 plus the PTAT term has its zero-TC point
       near 1.05 V. At the 1.10 V floor of the typical window the box
       coefficient is 130 ppm/C or worse, so no R2/R1 meets the VREF window and
       the tempco row together.
     - serious
     - Q3 is a VBE multiplier with Ra and Rb, so VREF = k VBE3 + R2 I3 and the
       zero-TC point moves up. R2/R1 and k were set from a sweep of the core
       alone with an ideal loop.
     - ``make core-sweep`` (bench core_sweep at tt, slow and fast, run before
       the amplifier was sized), then the tempco bench and startup.vref.
     - k = 1.125 (Ra/Rb = 4/32) and R2/R1 = 4.5. Core alone: 1.1654, 1.1721,
       1.1612 V at 27 C and 13.4, 33.9, 8.2 ppm/C at tt, slow, fast. Whole
       circuit: 13.6, 33.5, 7.1 ppm/C and VREF 1.1655 V at tt. Met.
   * - R2
     - The kit draws a 10% area sigma for every npn13G2 instance whatever its
       Nx. With Q1, Q2, Q3 as 1, 8 and 1 instances, VREF sigma is near
       14.5 mV and the 90 mismatch samples rarely all stay within 3%.
     - serious
     - A unit is four Nx=1 instances, so Q1, Q2 and Q3 are 4, 32 and 4
       instances. The 4 mV stretch row is expected to stay unmet.
     - The startup bench's 30 samples at each corner, and
       ``make bipolar-share`` (30 samples at tt with mm_ok=0 on every MOS and
       resistor).
     - VREF sigma 7.2 mV at tt, 5.7 mV from the bipolars alone. Samples span
       1.1432 to 1.1836 V over the three corners, inside 1.067 to 1.2875 V.
       Met; the stretch row is listed as unmet.
   * - R3
     - {vdd} is 2.7 V at the slow corner and VDD comes through a source
       resistance, so the pin never reaches 2.7 V. A measure waiting for it
       fails and voids every slow startup run.
     - serious
     - The reference instant comes from the stimulus (t_ramp times 2.7/{vdd}
       on the source side). Settle time runs from there to the last entry
       into the 1% band and is 0 when VREF is already inside.
     - The settle script's tests (a ramp that ends at 2.7 V behind a
       resistance, a waveform settled before the reference instant, one
       settling 5 us after it), and both startup benches at slow.
     - Tests pass. Startup settles in 12.4 us at slow, the 1 ms ramp in 0 us
       at every corner. Met.
   * - R4
     - When EN falls the parking PMOS lifts the mirror gates to VDD, and the
       Miller capacitor lifts the second-stage gate by about 0.8 V. With the
       tail off nothing discharges it, and tens of microamps flow for seconds.
       A bench that starts with EN low never sees this.
     - serious
     - Clamps on off (the buffered complement of EN) hold the second-stage
       gate and the load-mirror gate at VSS, and a PMOS switch turns every
       PMOS current source off.
     - The enable bench runs EN high, low, high. Off current is taken from
       50 to 90 us after the falling edge at every corner.
     - 0.035, 0.10 and 1.1 nA at tt, slow and fast against 200 nA. Met.
   * - R5
     - The loop corrects every leg for an error in leg 2, so leg 2 reaches
       VREF with 1.29 times the gain of leg 3, and R1's noise about four times
       larger. The first noise budget gave the mirror too small a share.
     - moderate
     - The budget was rebuilt with the leg gains. Degeneration in the mirror
       is allowed but not used in this first cut.
     - The noise bench prints each group's share at 100 Hz, and the psrr bench
       injects current at nb and at VREF.
     - Leg 2 over leg 3 in power is 1.66 and the injected gain ratio is 1.29,
       as predicted. The amplifier pair and load, not the mirror, dominate
       (at fast: pair 1.00, load 0.73, leg 2 0.35, leg 3 0.27 uV/rtHz).
   * - R6
     - The hv PMOS flicker slope is f^-1.15, so the 0.5 to 150 Hz integral is
       about 850 times the 100 Hz power density. 1.1 uV/rtHz gives about
       32 uVrms against the 20 uVrms stretch row.
     - moderate
     - Design target of 1.0 uV/rtHz at tt for the binding row, 0.7 for the
       stretch row.
     - The noise bench's integrated_0p5_150hz at every corner.
     - 31.7, 26.8 and 36.0 uVrms at tt, slow and fast. The stretch row is
       unmet and listed.
   * - R7
     - Q2 instances sit below the card's fitted VBE range (0.65 to 0.96 V) at
       low current, and further below when hot.
     - moderate
     - Iu is 5 uA. Where the model is used outside its fitted range is stated
       in the datasheet.
     - The tempco bench prints VBE of Q2 and Q3 at 27 and 85 C.
     - At fast: Q2 0.614 V at 27 C and 0.525 V at 85 C, Q3 0.664 and 0.588 V.
       Q2 stays below the fitted range, which the README states.
   * - R8
     - With EN low allowed up to 0.3 VDD, the EN inverter conducts microamps
       and switches driven from EN itself stay partly on.
     - moderate
     - Off current is specified at EN = VSS, and every switch takes the
       buffered enable. The first inverter's trip point was moved up, so EN at
       0.3 VDD reads low at every corner.
     - The enable bench holds EN at 0.3 VDD at the end of its run and prints
       off_current_en_0p3vdd (no row).
     - 1.9, 0.27 and 3.5 uA at tt, slow and fast, all of it crowbar current in
       the first inverter; the reference stays off.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 26 20 20

   * - #
     - Case
     - Fix
     - Test or run
     - Result
   * - 1
     - A reference that never starts shows VREF flat near 0 V. Centred on its
       own final value, the 1% band already holds it, so settle_time reads
       0 us on the 1 ms ramp and on the enable bench.
     - The band is centred on the settled VREF (for enable, the value before
       EN falls), that centre must be an operating level (0.5 to 1.5 V), and
       VREF must be inside the band at the end of the interval. Otherwise the
       settle script fails and the run gives no value.
     - Settle script tests with a dead reference and an unsettled one.
     - Fixed.
   * - 2
     - The enable bench timed only a second EN rise, when na and nb still held
       charge. No bench needed the start-up circuit, so a dead one passed.
     - The enable bench powers up with EN low, so na, nb and VREF start at
       0 V, and reports the worse of the first and second EN rises. A project
       row, settle_enable_mismatch, runs it over 30 mismatch samples at each
       corner.
     - enable at every corner, and the settle_enable_mismatch row.
     - Fixed. The first EN rise found a real fault (see the design notes).
       Worst settle 14.4 us, slow sample 23.
