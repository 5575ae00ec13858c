Gamlow at the crossing corners
==============================

Each block's shortest bench was run once at the corners where the
specification's ranges cross, outside CI, by ``make crossings`` on commit e0b5f2c on 2026-12-25.
Figures are from the extracted layout, as in the sign-off, and the row
verdicts are signoff's own. ``signoff sim`` judges every row of a bench at
the corner it runs, so vref_typical and supply_current, which the
specification sets at the typical corner alone, are judged here too, and
a miss of theirs is no miss of the specification.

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

- row settle_ramp_sweep, missed: 27.14789 us (at most 20) at cold_high t_ramp=100u; 5 values from 0 to 27.148, 1 outside
- row supply_current, missed: 58.1675 uA (at most 50) at hot_low
- row supply_current, missed: 53.2036 uA (at most 50) at ss_fast_passives
- row settle_ramp_sweep, missed: 20.37081 us (at most 20) at ff_slow_passives t_ramp=100u; 5 values from 0 to 20.371, 1 outside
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
     - 6.6587
     - 0.091153
     - 33.307
     - row vref_typical, met: 1.16857 V (at least 1.1, at most 1.25) at cold_high; row vref_high, met: 1.16857 V (at most 1.2875) at cold_high; row vref_low, met: 1.16857 V (at least 1.067) at cold_high; row settle_ramp_10us, met: 6.658695 us (at most 20) at cold_high; row supply_current, met: 33.3068 uA (at most 50) at cold_high; row overshoot_startup, met: 0.09115325 % (at most 10) at cold_high; row settle_ramp_sweep, missed: 27.14789 us (at most 20) at cold_high t_ramp=100u; 5 values from 0 to 27.148, 1 outside (signoff sim exited 1)
   * - hot_low
     - 1.1601
     - 3.0919
     - 7.7144
     - 58.167
     - row vref_typical, met: 1.16011 V (at least 1.1, at most 1.25) at hot_low; row vref_high, met: 1.16011 V (at most 1.2875) at hot_low; row vref_low, met: 1.16011 V (at least 1.067) at hot_low; row settle_ramp_10us, met: 3.09195 us (at most 20) at hot_low; row supply_current, missed: 58.1675 uA (at most 50) at hot_low; row overshoot_startup, met: 7.714387 % (at most 10) at hot_low; row settle_ramp_sweep, met: 3.09195 us (at most 20) at hot_low t_ramp=10u; 5 values from 0 to 3.0919 (signoff sim exited 1)
   * - ss_fast_passives
     - 1.1613
     - 4.601
     - 4.8322
     - 53.204
     - row vref_typical, met: 1.16126 V (at least 1.1, at most 1.25) at ss_fast_passives; row vref_high, met: 1.16126 V (at most 1.2875) at ss_fast_passives; row vref_low, met: 1.16126 V (at least 1.067) at ss_fast_passives; row settle_ramp_10us, met: 4.600971 us (at most 20) at ss_fast_passives; row supply_current, missed: 53.2036 uA (at most 50) at ss_fast_passives; row overshoot_startup, met: 4.832152 % (at most 10) at ss_fast_passives; row settle_ramp_sweep, met: 7.986294 us (at most 20) at ss_fast_passives t_ramp=31.6u; 5 values from 0 to 7.9863 (signoff sim exited 1)
   * - ff_slow_passives
     - 1.1721
     - 6.0015
     - 0.13545
     - 40.641
     - row vref_typical, met: 1.17214 V (at least 1.1, at most 1.25) at ff_slow_passives; row vref_high, met: 1.17214 V (at most 1.2875) at ff_slow_passives; row vref_low, met: 1.17214 V (at least 1.067) at ff_slow_passives; row settle_ramp_10us, met: 6.001457 us (at most 20) at ff_slow_passives; row supply_current, met: 40.6408 uA (at most 50) at ff_slow_passives; row overshoot_startup, met: 0.1354481 % (at most 10) at ff_slow_passives; row settle_ramp_sweep, missed: 20.37081 us (at most 20) at ff_slow_passives t_ramp=100u; 5 values from 0 to 20.371, 1 outside (signoff sim exited 1)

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
     - 10.723
     - 2.1712
     - 0.0093059
     - row settle_enable, met: 10.72346 us (at most 20) at cold_high; row off_current, met: 0.0093059 nA (at most 200) at cold_high; row overshoot_enable, met: 2.171173 % (at most 10) at cold_high
   * - hot_low
     - 8.0955
     - 5.0831
     - 0.17716
     - row settle_enable, met: 8.095537 us (at most 20) at hot_low; row off_current, met: 0.177165 nA (at most 200) at hot_low; row overshoot_enable, met: 5.08311 % (at most 10) at hot_low
   * - ss_fast_passives
     - 7.2955
     - 4.9304
     - 0.013037
     - row settle_enable, met: 7.295546 us (at most 20) at ss_fast_passives; row off_current, met: 0.0130371 nA (at most 200) at ss_fast_passives; row overshoot_enable, met: 4.930427 % (at most 10) at ss_fast_passives
   * - ff_slow_passives
     - 10.294
     - 4.1553
     - 0.11726
     - row settle_enable, met: 10.2943 us (at most 20) at ff_slow_passives; row off_current, met: 0.117261 nA (at most 200) at ff_slow_passives; row overshoot_enable, met: 4.155324 % (at most 10) at ff_slow_passives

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
     - 96.393
     - 76.776
     - 49.015
     - row psrr_100hz, met: 96.39304 dB (at least 50) at cold_high
   * - hot_low
     - 79.649
     - 70.78
     - 49.45
     - row psrr_100hz, met: 79.64943 dB (at least 50) at hot_low
   * - ss_fast_passives
     - 91.447
     - 75.339
     - 52.693
     - row psrr_100hz, met: 91.44678 dB (at least 50) at ss_fast_passives
   * - ff_slow_passives
     - 89.481
     - 74.619
     - 48.032
     - row psrr_100hz, met: 89.48052 dB (at least 50) at ff_slow_passives

loop
----

.. list-table::
   :header-rows: 1

   * - Corner
     - phase_margin
     - Rows
   * - cold_high
     - 65.151
     - row phase_margin, met: 65.1512 deg (at least 45) at cold_high
   * - hot_low
     - 54.371
     - row phase_margin, met: 54.371 deg (at least 45) at hot_low
   * - ss_fast_passives
     - 58.569
     - row phase_margin, met: 58.5692 deg (at least 45) at ss_fast_passives
   * - ff_slow_passives
     - 63.338
     - row phase_margin, met: 63.3383 deg (at least 45) at ff_slow_passives

tempco
------

.. list-table::
   :header-rows: 1

   * - Corner
     - box_ppm_per_c
     - Rows
   * - cold_high
     - 34.144
     - row tempco, met: 34.1437 ppm/C (at most 50) at cold_high
   * - hot_low
     - 8.1001
     - row tempco, met: 8.100107 ppm/C (at most 50) at hot_low
   * - ss_fast_passives
     - 7.8175
     - row tempco, met: 7.817529 ppm/C (at most 50) at ss_fast_passives
   * - ff_slow_passives
     - 34.073
     - row tempco, met: 34.07264 ppm/C (at most 50) at ff_slow_passives
