Gamlow at the crossing corners
==============================

Each block's shortest bench was run once at the corners where the
specification's ranges cross, outside CI, by ``make crossings`` on commit 962846c on 2026-12-25.
Figures are from the extracted layout, as in the sign-off, and the row
verdicts are signoff's own. ``signoff sim`` judges every row of a bench at
the corner it runs, so vref_typical and supply_current, which the
specification sets at the typical corner alone, are judged here too, and
a miss of theirs is no miss of the specification. noise_integrated is a
stretch row, and its misses here stand in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Corner
     - Conditions
   * - cold_high
     - ss, -40 C, 3.6 V, wcs passives and bipolars
   * - hot_low
     - ff, 85 C, 2.7 V, bcs passives and bipolars
   * - ss_fast_passives
     - ss MOS, bcs passives and bipolars, 27 C, 3.3 V
   * - ff_slow_passives
     - ff MOS, wcs passives and bipolars, 27 C, 3.3 V

Misses at these corners, as signoff printed them:

- row supply_current, missed: 58.1675 uA (at most 50) at hot_low
- row supply_current, missed: 53.2036 uA (at most 50) at ss_fast_passives
- row noise_integrated, missed: 22.09155 uVrms (at most 20) at hot_low
- row noise_integrated, missed: 20.66744 uVrms (at most 20) at ss_fast_passives

startup
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - vref
     - settle_time
     - overshoot_pct
     - supply_current
     - Rows
   * - cold_high
     - 1.1686
     - 5.9921
     - 0.14863
     - 33.307
     - row vref_typical, met: 1.16857 V (at least 1.1, at most 1.25) at cold_high; row vref_high, met: 1.16857 V (at most 1.2875) at cold_high; row vref_low, met: 1.16857 V (at least 1.067) at cold_high; row settle_ramp_10us, met: 5.992122 us (at most 20) at cold_high; row supply_current, met: 33.3068 uA (at most 50) at cold_high; row overshoot_startup, met: 0.1486257 % (at most 10) at cold_high; row settle_ramp_sweep, met: 10.74148 us (at most 20) at cold_high t_ramp=31.6u; 5 values from 0 to 10.741
   * - hot_low
     - 1.1601
     - 2.8915
     - 8.0919
     - 58.167
     - row vref_typical, met: 1.16011 V (at least 1.1, at most 1.25) at hot_low; row vref_high, met: 1.16011 V (at most 1.2875) at hot_low; row vref_low, met: 1.16011 V (at least 1.067) at hot_low; row settle_ramp_10us, met: 2.891532 us (at most 20) at hot_low; row supply_current, missed: 58.1675 uA (at most 50) at hot_low; row overshoot_startup, met: 8.09189 % (at most 10) at hot_low; row settle_ramp_sweep, met: 2.891532 us (at most 20) at hot_low t_ramp=10u; 5 values from 0 to 2.8915 (signoff sim exited 1)
   * - ss_fast_passives
     - 1.1613
     - 4.2637
     - 5.2266
     - 53.204
     - row vref_typical, met: 1.16126 V (at least 1.1, at most 1.25) at ss_fast_passives; row vref_high, met: 1.16126 V (at most 1.2875) at ss_fast_passives; row vref_low, met: 1.16126 V (at least 1.067) at ss_fast_passives; row settle_ramp_10us, met: 4.263744 us (at most 20) at ss_fast_passives; row supply_current, missed: 53.2036 uA (at most 50) at ss_fast_passives; row overshoot_startup, met: 5.226599 % (at most 10) at ss_fast_passives; row settle_ramp_sweep, met: 7.647508 us (at most 20) at ss_fast_passives t_ramp=31.6u; 5 values from 0 to 7.6475 (signoff sim exited 1)
   * - ff_slow_passives
     - 1.1721
     - 5.2343
     - 0.24452
     - 40.641
     - row vref_typical, met: 1.17214 V (at least 1.1, at most 1.25) at ff_slow_passives; row vref_high, met: 1.17214 V (at most 1.2875) at ff_slow_passives; row vref_low, met: 1.17214 V (at least 1.067) at ff_slow_passives; row settle_ramp_10us, met: 5.234293 us (at most 20) at ff_slow_passives; row supply_current, met: 40.6408 uA (at most 50) at ff_slow_passives; row overshoot_startup, met: 0.2445198 % (at most 10) at ff_slow_passives; row settle_ramp_sweep, met: 8.656418 us (at most 20) at ff_slow_passives t_ramp=31.6u; 5 values from 0 to 8.6564

enable
------

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_time
     - overshoot_pct
     - off_current
     - Rows
   * - cold_high
     - 10.066
     - 2.6607
     - 0.0093459
     - row settle_enable, met: 10.0662 us (at most 20) at cold_high; row off_current, met: 0.00934587 nA (at most 200) at cold_high; row overshoot_enable, met: 2.660727 % (at most 10) at cold_high
   * - hot_low
     - 7.3435
     - 5.5893
     - 0.17716
     - row settle_enable, met: 7.343528 us (at most 20) at hot_low; row off_current, met: 0.17716 nA (at most 200) at hot_low; row overshoot_enable, met: 5.589331 % (at most 10) at hot_low
   * - ss_fast_passives
     - 6.6895
     - 6.1591
     - 0.01304
     - row settle_enable, met: 6.689529 us (at most 20) at ss_fast_passives; row off_current, met: 0.0130401 nA (at most 200) at ss_fast_passives; row overshoot_enable, met: 6.159132 % (at most 10) at ss_fast_passives
   * - ff_slow_passives
     - 8.5004
     - 6.4449
     - 0.11726
     - row settle_enable, met: 8.5004 us (at most 20) at ff_slow_passives; row off_current, met: 0.117256 nA (at most 200) at ff_slow_passives; row overshoot_enable, met: 6.44487 % (at most 10) at ff_slow_passives

noise
-----

.. list-table::
   :header-rows: 1

   * - Corner
     - density_100hz
     - integrated_0p5_150hz
     - Rows
   * - cold_high
     - 0.62626
     - 17.054
     - row noise_100hz, met: 0.6262616 uV/rtHz (at most 1.5) at cold_high; row noise_integrated, met: 17.05446 uVrms (at most 20) at cold_high
   * - hot_low
     - 0.80739
     - 22.092
     - row noise_100hz, met: 0.8073883 uV/rtHz (at most 1.5) at hot_low; row noise_integrated, missed: 22.09155 uVrms (at most 20) at hot_low
   * - ss_fast_passives
     - 0.75105
     - 20.667
     - row noise_100hz, met: 0.751052 uV/rtHz (at most 1.5) at ss_fast_passives; row noise_integrated, missed: 20.66744 uVrms (at most 20) at ss_fast_passives
   * - ff_slow_passives
     - 0.71377
     - 19.344
     - row noise_100hz, met: 0.71377 uV/rtHz (at most 1.5) at ff_slow_passives; row noise_integrated, met: 19.34441 uVrms (at most 20) at ff_slow_passives

psrr
----

.. list-table::
   :header-rows: 1

   * - Corner
     - psrr_100hz
     - psrr_1khz
     - psrr_10khz
     - Rows
   * - cold_high
     - 96.44
     - 76.96
     - 52.035
     - row psrr_100hz, met: 96.43989 dB (at least 50) at cold_high
   * - hot_low
     - 79.645
     - 70.739
     - 50.313
     - row psrr_100hz, met: 79.64542 dB (at least 50) at hot_low
   * - ss_fast_passives
     - 91.44
     - 75.345
     - 54.031
     - row psrr_100hz, met: 91.44041 dB (at least 50) at ss_fast_passives
   * - ff_slow_passives
     - 89.46
     - 74.644
     - 50.756
     - row psrr_100hz, met: 89.45988 dB (at least 50) at ff_slow_passives

loop
----

.. list-table::
   :header-rows: 1

   * - Corner
     - phase_margin
     - Rows
   * - cold_high
     - 61.312
     - row phase_margin, met: 61.3119 deg (at least 45) at cold_high
   * - hot_low
     - 51.475
     - row phase_margin, met: 51.4748 deg (at least 45) at hot_low
   * - ss_fast_passives
     - 55.351
     - row phase_margin, met: 55.3513 deg (at least 45) at ss_fast_passives
   * - ff_slow_passives
     - 59.608
     - row phase_margin, met: 59.6084 deg (at least 45) at ff_slow_passives

tempco
------

.. list-table::
   :header-rows: 1

   * - Corner
     - box_ppm_per_c
     - Rows
   * - cold_high
     - 34.195
     - row tempco, met: 34.19467 ppm/C (at most 50) at cold_high
   * - hot_low
     - 8.084
     - row tempco, met: 8.084009 ppm/C (at most 50) at hot_low
   * - ss_fast_passives
     - 7.8014
     - row tempco, met: 7.801428 ppm/C (at most 50) at ss_fast_passives
   * - ff_slow_passives
     - 34.124
     - row tempco, met: 34.12361 ppm/C (at most 50) at ff_slow_passives
