Gamlow design review
====================

Before any design work the plan was reviewed by readers who had no part in it.
They worked concrete cases through the plan by hand and reported the faults
they could show. A second set of cases came later from reading the plan and the
specification. This table keeps every finding, the fix we made, and the run
that covers it. The results of R1 to R8 and of the second reading are from the
schematic of the first circuit (first-cut transistors with estimated wire
loads, sign-off run of commit aafcda7). The results of R9 to R12 and L1 to L4
are from the extracted layout, in the sign-off run named in the README, unless
the row names another run.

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
       (at fast: pair 1.00, load 0.73, leg 2 0.35, leg 3 0.27 uV/rtHz). On
       the extracted blocks the model's gains are 0.579 and 0.450 V per unit
       error of legs 2 and 3 at tt (ratio 1.29), and its shares at 100 Hz
       are amplifier 0.61, leg 2 0.30, leg 3 0.23 uV/rtHz (model bench in
       the sign-off run of commit 7302290).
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
       Q2 stays below the fitted range. The datasheet's application notes
       state where each device leaves the range, from the model bench's
       core runs on the extracted core (Q2 0.617 V at tt; Q1 0.636, Q2 0.525
       and Q3 0.588 V at fast; every device inside at slow).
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

Findings on the first circuit
-----------------------------

The first transistor-level circuit was read as at a design review: its
netlists, the waveforms of its sign-off run, its noise breakdown, and runs of
its own benches at further conditions.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 20 22 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R9
     - On the 10 us ramp VREF rises to 1.75 V at tt and 1.57 V at slow, then
       falls to 0.85 V before it settles. The second stage lifts the mirror
       gates with 4 uA while VDD still rises.
     - serious
     - The cause is that the Miller loop holds the amplifier's output to VSS
       above its first pole, while the mirror gates must follow VDD. A copy of
       the Miller capacitor and nulling resistor from the buffered enable into
       the load diode feeds dVDD/dt forward, the second stage runs at 8 uA and
       the tail at 6 uA.
     - startup and enable print overshoot_pct, the peak of VREF over its
       settled value, and the project rows overshoot_startup and
       overshoot_enable hold it to 10% at every corner.
     - Power-up 0.4, 2.5 and 6.5%, enable 7.2, 6.9 and 1.6% at tt, slow and
       fast. Met.
   * - R10
     - The main figure was 1.32 uV/rtHz at fast against 1.5, with the input
       pair and its NMOS load dominant.
     - moderate
     - Input pair 40/5 to 80/7 um and load 4/20 to 12/40 um, each
       common-centroid in the layout. The design target is 1.0 uV/rtHz at
       every corner on the extracted layout.
     - noise at every corner on the extraction, in both configurations; the
       attempts are in the design notes.
     - 0.730, 0.618 and 0.827 uV/rtHz at tt, slow and fast, the same on the
       whole drawn reference. Target met. The integral from 0.5 to 150 Hz is
       19.9, 16.6 and 22.8 uVrms, so the stretch row is missed at fast only.
   * - R11
     - While VDD still rises VREF is pulled off its final value in proportion
       to the ramp rate, 2.4% high at fast 20 us after a ramp passes 2.7 V.
       Supply rejection was 20 to 27 dB at 10 kHz.
     - serious
     - The same supply feedforward as R9, with a 20 kOhm series resistor
       short enough that the end of a ramp leaves no dip beyond 1%.
     - The project row settle_ramp_sweep runs the power-up bench with ramps of
       10, 31.6, 100 and 316 us and 1 ms at every corner; psrr prints 1 kHz
       and 10 kHz.
     - Worst settle 9.6 us (fast, 31.6 us ramp), and within 10.7 us at the four
       crossings on the schematic. Supply rejection 52.5, 46.6 and 54.3 dB at
       10 kHz. Met. Two earlier resistors missed the row, on the layout at tt
       and at two crossings (design notes).
   * - R12
     - A layout of the whole reference as one cell would leave the loop
       bench's phase margin on the schematic.
     - moderate
     - Each block is its own drawn cell, and the loop bench simulates their
       extractions.
     - loop at every corner on the extracted blocks.
     - 57.4, 55.8 and 55.2 degrees. Met.

Findings on the layout plan
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 20 22 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - L1
     - The noise bench named devices for its breakdown, and extraction
       renames devices, so the run would be voided and noise_100hz would have
       no value.
     - serious
     - noise prints the spectrum alone. The breakdown is the design bench
       noise_breakdown, run on the schematic by ``make noise-breakdown``.
     - noise at tt, slow and fast on the extraction, in both configurations.
     - Values at every corner in both (R10). Met.
   * - L2
     - Extraction drops selft=0 from every npn13G2, and the kit's thermal
       node can stall a cold start at zero current.
     - serious
     - The power-up transient at slow on the extraction as written ran
       normally, but the loop bench's operating point at slow failed (NaN in
       the thermal limiter). The core and the top are simulated from
       ``make extracted``'s netlists with selft=0 restored.
     - startup and enable at slow on the extraction, the 30-sample rows, and
       loop at slow.
     - Power-up at slow settled in 5.65 us on the unmended extraction, and in
       6.7 us in the sign-off. Loop at slow 55.8 degrees. Met.
   * - L3
     - A circuit fault that patches only the schematic changes nothing once
       the cell is simulated from its layout.
     - serious
     - The leg-1 fault patches layout/gamlow_mirror.py as well and rebuilds
       the GDS and the extraction (``build = "make extracted"``).
     - The faults check of signoff/gamlow.toml.
     - Caught: vref_low fails with the fault, and passes without it.
   * - L4
     - The loop bench cannot read the top's routing out of the flat
       extraction.
     - moderate
     - The loop bench runs the five extracted blocks without the top's
       wiring. tests/test_netlists.py compares its wiring with the top's.
     - loop at every corner, and the routing share in the design notes.
     - The top's routing adds 38 fF on gate (0.5% with the mirror gates and
       Miller capacitor), 45 fF on na and 26 fF on nb (about 5%).

Findings on the model
---------------------

The model and its bench were read against the whole reference's runs once
they first ran. Results are from the model bench in the sign-off run of
commit 7302290 unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 20 22 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - M1
     - The gains to VREF are taken at DC, so a model spectrum would part from
       the transistors' where the loop gain falls, and a mismatch of the
       block benches' operating points would show at every frequency.
     - moderate
     - The amplifier and the mirror are simulated at the core's own node
       voltages and unit current over temperature, with the gate held by an
       ideal loop, and the bench checks that leg 2 sits on its target.
     - model at tt, slow and fast, writing both spectra to model_noise.dat;
       the project row model_noise_agreement_corners.
     - Within 0.2% from 0.1 Hz to 10 kHz at tt and fast. At slow the model is
       1 to 3% high at every frequency (2.8% at 100 Hz), a flat offset whose
       cause we have not isolated. Met against 15% at every corner.
   * - M2
     - Thirty copies of a block in one deck for the mismatch spread made the
       operating point take minutes, which would push CI past its aim.
     - moderate
     - One deck a sample with its own seed. Core samples run at fixed leg
       currents and the model closes the loop on paper.
     - model at each corner in the sign-off.
     - About 50 s a corner. Sigma 7.44, 5.83 and 8.87 mV from the model
       against 7.75, 6.12 and 9.17 mV over the startup bench's 30 samples,
       within the 13% spread of a 30-sample estimate.
   * - M3
     - A fault that moves a figure of the model must reach the extracted
       blocks, which the model bench simulates.
     - moderate
     - The input-pair fault patches cells/gamlow_amp.sp and
       layout/gamlow_amp.py and rebuilds the extraction.
     - The faults check of signoff/gamlow.toml, and the model bench at tt on
       a patched copy (signoff sim, build/scratch, not committed).
     - Caught: noise_100hz fails with the fault (2.57 uV/rtHz at tt) and
       passes without it. The model gave 2.56 uV/rtHz on the patched copy,
       with the amplifier's share up from 0.61 to 2.53 uV/rtHz.

Findings on the drawn reference
-------------------------------

The drawn reference was read as at a design review once it signed off: its
netlists, benches and waveforms, operating points at every corner, every
layout script and a render of every cell, with estimates of the core's wiring
resistance. None of these faults showed in DRC, LVS or a row. Results are from
the sign-off run named in the README unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 20 22 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - D1
     - The mirror units had no saturation margin at slow (0 mV of Vds -
       Vdsat in legs 2 and 3), because the cascode bias runs on the
       resistor-set current, which is least at 2.7 V and -40 C. Supply
       rejection at 100 Hz fell from 91 to 78 dB.
     - serious
     - XCB1 at 1/20 um instead of 2/20 um. The amplifier's load went from
       12 to 24 um wide, because the same bench showed the input pair at
       73 mV at fast.
     - ``make margins`` on the schematic at the three corners and the four
       crossings, table in the design notes; psrr at every corner.
     - At least 139 mV on every listed device everywhere (mirror units at
       slow). psrr_100hz at slow is back to 87.3 dB, beside 89.2 at tt and
       89.6 at fast.
   * - D2
     - EN edges drove na and nb below VSS (-0.62 V at slow when EN fell).
     - moderate
     - en_b clamps XCL3 and XCL4 hold na and nb at VSS while off.
     - enable prints the lowest na and nb; project row amp_inputs_above_vss
       at least -0.2 V at every corner.
     - Lowest input -0.012, -0.014 and -0.010 V at tt, slow and fast, against
       -0.62 V before.
   * - D3
     - A reader that sorts the frequencies and leaves the densities in file
       order passed every noise test.
     - moderate
     - Descending 1/f and f^-1.15 cases with their known answers.
     - tests/test_measure_noise.py; the mutant, run on a scratch copy of
       commit 1302998.
     - The mutant fails both descending cases; the measure passes all 25
       tests.
   * - D4
     - --schematic runs had no wire loads while the notes said they had.
     - moderate
     - The design notes now say which runs had wire loads and that every
       schematic run since commit 86acd74 has none.
     - The notes' opening paragraph.
     - Done in text. Wire capacitance is seen only on the extracted layout.
   * - D5
     - The overshoot row held only the 10 us ramp, and ramps of 31.6 and
       100 us overshot 8.6 to 9.6% at fast.
     - moderate
     - overshoot_startup runs the ramp sweep of settle_ramp_sweep.
     - overshoot_startup at 10 us to 1 ms at every corner.
     - At most 0.92, 1.27 and 4.20% at tt, slow and fast (fast on the 10 us
       ramp), under the 5% aim; fast's 31.6 and 100 us ramps now give 0.88
       and 0.29%.
   * - D6
     - The settle measure took its final value at T_END, so a slow drift at
       the end of a run could never fail.
     - moderate
     - The band's centre is read 150 us after T_END in startup and enable.
     - Known-answer tests of a slow drift, with an early and a late T_END,
       and a test showing that a centre at T_END hides it.
     - Tests pass; startup and enable hold at every corner.
   * - D7
     - The core's whole ground return left through single cuts and a 0.3 um
       line, and the substrate ring shared it.
     - serious
     - Every emitter rail runs between two 3 um straps that return to the
       core's one VSS point, and Rb's foot sits on Q3's emitter rail. Leg
       3's whole path to R2 has wide lines and via arrays, because the trim
       string's 0.3 um return line alone had put 0.56 mV on VREF.
     - ``make wiring``: VREF and box coefficient from the RC extraction of
       the top beside the C-only one at tt, slow and fast.
     - RC against C-only: VREF 0.180, 0.168 and 0.194 mV higher and the box
       coefficient 0.56, 0.93 and -0.76 ppm/C apart at tt, slow and fast
       (``make wiring`` on the final sources), within 0.3 mV and 1 ppm/C.
       The table and the path to it are in the design notes.
   * - D8
     - Leg currents flowed between the devices and the amplifier's sense
       points.
     - serious
     - Kelvin feed and sense pins for na and nb; the amplifier and start-up
       take the sense lines; VREF taken where no leg current flows.
     - the run of D7.
     - As D7.
   * - D9
     - Pin risers ran along two of R1's segments and one of R2's.
     - moderate
     - Resistor risers stop at the heads, the dummies strap out at the
       column slot as the active instances do, and nothing crosses the trim
       string or, at the top, the core.
     - Every matched segment and instance compared with the rest of its group
       by a script run outside the project; the core's render in the design
       notes.
     - Only the reach of Metal1 and Metal2 strips towards their own column
       line differs between Q1, Q2 and Q3; every resistor segment of a group
       is covered alike.
   * - D10
     - No NoFill over any matched device.
     - moderate
     - NoFill with a margin over the core, mirror, input pair and load.
     - layout/rules.py checks that every device of those groups lies inside
       a NoFill shape on every filled layer; tests draw a case inside and one
       outside.
     - NOFILL passes on the top (160 devices in 4 groups); both tests
       pass.
   * - D11
     - The top wasted 56% of its box, and all ports sat at one corner with EN
       between VSS and VREF.
     - moderate
     - Two rows over one channel: trim cell, core and mirror on end above
       the amplifier, the small cells beside them, ports on the left edge,
       VDD and VSS on 4 and 6 um tracks, EN and TRIM below VDD and away from
       VREF and the sense lines.
     - area_um2 and the layout figure; routing capacitance of gate, na and
       nb in the design notes.
     - 267.8 x 396.3 um (0.106 mm2) against 934 x 297 um; routing adds 38,
       43 and 26 fF on gate, na and nb.
   * - D12
     - Comments contradicted the operating point, and two netlist tests were
       weak.
     - minor
     - Comments matched to the margins bench's operating point; the 4:1:1
       test counts the mirror's own devices; the junction test checks areas
       against W.
     - tests/test_netlists.py
     - Tests pass.

Findings on the trim plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 20 22 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - T4
     - The tap tree makes every bench that places gamlow dearer, and a trim
       bench of 64 operating points a sample would take CI far past 30
       minutes.
     - serious
     - The trim bench reads every tap from one operating point a sample and
       the code sweep as one transient; ngspice's KLU solver for every
       transient and operating point outside the noise, supply rejection
       and loop decks.
     - The CPU table in the design notes; the CI wall time in the README.
     - A flat startup run at tt takes 14.3 s with KLU against 113.5 s with
       Sparse (5.0 s before the trim cell and the longer settle run), with the
       same figures. The whole CI run took 22 min 21 s on 8 cores (6 min 47 s
       before the trim cell).
   * - T5
     - The planned floorplan did not fit the cells.
     - serious
     - About 270 x 330 um with the new cells.
     - area_um2
     - 267.8 x 396.3 um, 0.106 mm2: the plan's 0.09 mm2 is not reached. The
       mirror and the trim string must each stay one row, so both stand on
       end beside the 220 um core; the reasons are in the design notes.
   * - T6
     - With code 32 as nominal, a blank OTP word gives VREF 3.49% low.
     - moderate
     - Two's-complement code with the sign bit inverted inside, so 000000 is
       the middle tap.
     - The trim bench's VREF at code 000000 at the pin of the die without
       mismatch, against the untrimmed VREF of the tempco bench at 27 C.
     - 1.16541, 1.17161 and 1.16186 V at tt, slow and fast (27 C, 3.3 V),
       the tempco bench's VREF at 27 C to within 10 uV at every corner.
   * - T8
     - The trim bench could pick a code from a false operating point, and a
       sweep from -40 C has failed at slow.
     - moderate
     - Loop closure (na - nb under 1 mV) checked at the trim point, and the
       sweeps start at 3.3 V near 25 C, where every operating point has been
       found, and take the supply to the corner's over their first three
       steps.
     - tests/test_trim_bench.py: an open loop and a missing or garbled tap
       reading fail the bench.
     - The tests pass, and all 90 samples were trimmed at the three corners.
       Sample 23 at tt found no operating point at the start of a sweep with
       KLU until the bench guessed the amplifier's nodes as well (design
       notes).

Findings on the chopping plan
-----------------------------

The results below are from the extracted layout in the CI run named in the
README, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 20 22 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - T1
     - The trim absorbs the amplifier's offset in the chopper position it was
       done in, so a die trimmed with CHOP low moves by 4.9 Vos once chopped.
     - serious
     - A part is trimmed in the mode it runs in. The chopped trim takes its
       code from the mean of the two held positions and one chopped transient
       checks it.
     - Bench trim_chopped (row trimmed_error_chopped); bench chop_stuck for
       the two positions with the clock stopped.
     - Trimmed error in chopped mode 0.152% at tt and 0.172% at fast (CI run of e05bbe6; the chopped transient of sample 1 sits 1.9 mV below the mean of the two held positions at both corners). At slow the bench lost sample 3 (its straight sweep found no operating point at the cold sweep's first point after every rerun), so that corner has no figure and the row stands in the pending list. With the clock stopped, VREF stays within 1.1433 to 1.1841 V in both positions over 30 samples at every corner (chop_stuck).
   * - T2
     - The ripple estimate left out the nulling resistor's square wave, about
       3 mVpp at the pin for a worst-of-30 offset at fch = 1 MHz.
     - serious
     - CLK from 2 MHz. RZ kept and no filter in the loop: the mirror's source
       degeneration divides leg 3's transconductance from `gate`, and with it
       the ripple at VREF, by about 1.8 (design notes).
     - Bench chop_ripple at CLK 2 and 4 MHz (row chop_ripple); the loop bench
       held straight and cross (row phase_margin_chopper_held); the model's
       prediction (bench chop_ripple_model).
     - The worst of the three samples gives 375, 208 and 561 uVpp at CLK 2 MHz and 198, 131 and 260 uVpp at 4 MHz at tt, slow and fast (CI run of e05bbe6): under the 1000 uVpp row at every corner, over the 300 uVpp aim at 2 MHz at tt and fast. The loop holds 72 to 74 degrees of phase margin straight and cross at every corner (same run). The model predicted 534 uVpp for its worst sample at CLK 2 MHz before the mirror change.
   * - T3
     - A running CLK draws current while EN is low.
     - serious
     - CLK's first stage is a NAND of CLK, the buffered enable and the
       buffered CHOP, with the CLK device at the VSS end.
     - Bench chop_enable, CLK at 4 MHz while EN is low, CHOP low and high
       (row chop_off_current).
     - With CHOP low, 1.9, 0.47 and 3.6 nA at tt, slow and fast, CLK at 4 MHz (CI run of e05bbe6, with 1 TOhm node shunts). With CHOP high the chopped EN sequence stops in ngspice at every corner in that run, so the row has no figure there and stands in the pending list; the CI run of 49402da gave 2.2, 0.75 and 3.5 nA. The clock cell alone draws 1.0 nA at most with EN or CHOP low (design bench).
   * - T7
     - The clock cell's dynamic current takes the chopped supply current at tt
       past 50 uA.
     - moderate
     - The chopped reference is held to 50 uA at tt; small clock devices.
     - Row chop_supply_current (bench chop_startup at CLK 4 MHz).
     - 49.66 uA at tt with CLK at 4 MHz against 45.9 uA with CHOP low (CI run of e05bbe6); met with 0.34 uA to spare. The clock cell's extracted wiring and the two line drivers added for the output chopper's gap take most of the 3.8 uA.
   * - T9
     - A break-before-make gap in the output chopper floats the pair's drains.
     - moderate
     - The output chopper first made before it broke; it now breaks before it
       makes with the input chopper's gap, from the same cross-coupled NORs,
       because the overlap joined o1 to n1 at every edge (a switched-capacitor
       path that slowed the chopped power-up at slow from 13.5 to 25.7 us and
       moved VREF by 3.1 mV, design notes).
     - Design bench clock (gap at every edge); bench chop_ripple.
     - Input and output gaps of 7.0 to 8.7 ns on the extracted cell at every
       corner (design runs on commit 5bdbf2b); ripple as in T2, 378 uVpp at
       CLK 2 MHz and 195 at 4 MHz at tt with the gap against 411 and 209 with
       the overlap (design runs on 0b62020 and 68609f3).
   * - T10
     - Ripple enters the overshoot peak and the last exit from the 1% band.
     - moderate
     - With a chopping period given, the settle measure averages VREF over
       one period centred on each instant first.
     - tests/test_measure_chop.py: a settled waveform with ripple gives the
       exponential's settle time with the period and a later one without;
       benches chop_startup and chop_enable.
     - The tests pass. With the output chopper breaking before it makes, the chopped power-up settles in 9.0, 13.6 and 6.7 us at tt, slow and fast (CI run of e05bbe6; 25.7 us at slow with the overlap). The chopped EN sequence stops in ngspice at every corner in that run, so chop_settle_enable has no figure and stands in the pending list (23.1 us at tt with the overlap, CI run of 49402da).
