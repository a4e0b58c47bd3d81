.. Written by scripts/crossings_table.py from the run below. Do not edit it by hand:
   run `make crossings` to renew it.

Crossings of the specification's ranges
=======================================

The locked corners pair fast transistors only with low-resistance passives, and hot only
with fast. The block benches are therefore run again at the crossings below, which
mix the MOS corner, supply, temperature and passive corners the other way round. Each
row holds the specification's limit under a name of its own.

Run: ``signoff run signoff/crossings.toml``, 2026-12-20 12:37 UTC, schematic with cdac_array extracted from its layout. Verdict: OPEN.
Figures that miss their limit or are missing: 2.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VDD (V)
     - Temperature (C)
     - res and cap
   * - ss_hot_low
     - ss
     - 1.08
     - 85
     - typ
   * - ff_cold_high
     - ff
     - 1.32
     - -40
     - typ
   * - ff_hot_low
     - ff
     - 1.08
     - 85
     - typ
   * - sf_cold
     - sf
     - 1.08
     - -40
     - typ
   * - sf_hot
     - sf
     - 1.08
     - 85
     - typ
   * - fs_cold
     - fs
     - 1.08
     - -40
     - typ
   * - fs_hot
     - fs
     - 1.08
     - 85
     - typ
   * - ff_hot_high_wcs
     - ff
     - 1.32
     - 85
     - wcs
   * - ff_hot_low_wcs
     - ff
     - 1.08
     - 85
     - wcs
   * - ss_cold_bcs
     - ss
     - 1.08
     - -40
     - bcs
   * - ff_cold_high_bcs
     - ff
     - 1.32
     - -40
     - bcs

Figures
-------

A miss is printed in bold. A row that names its corners is not run at the others.
The last column is signoff's verdict on the row.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_hot_low
     - ff_cold_high
     - ff_hot_low
     - sf_cold
     - sf_hot
     - fs_cold
     - fs_hot
     - ff_hot_high_wcs
     - ff_hot_low_wcs
     - ss_cold_bcs
     - ff_cold_high_bcs
     - Row status
   * - x_comparator_noise (temp=85)
     - at most 120 uV
     - 85.52
     - 85.33
     - 86.81
     - 86.53
     - 86.53
     - 84.99
     - 84.99
     - 80.58
     - 83.14
     - 93.38
     - 92.58
     - pass
   * - x_tail_headroom
     - at least 100 mV
     - 226.7
     - 445.2
     - 306.9
     - 218.3
     - 286.6
     - 178.8
     - 246.2
     - 511.9
     - 306.7
     - 159.9
     - 445.3
     - pass
   * - x_gain_ratio
     - 0.8 to 1.2
     - 0.9811
     - 0.9479
     - 0.9326
     - 0.9658
     - 0.9525
     - 0.9808
     - 0.9729
     - 0.9005
     - 0.8698
     - 0.9967
     - 0.9606
     - pass
   * - x_soa
     - at most 1.6 V
     - 1.382
     - 1.516
     - 1.322
     - 1.427
     - 1.381
     - 1.366
     - 1.318
     - 1.459
     - 1.331
     - 1.415
     - 1.508
     - pass
   * - x_ladder_current
     - at most 1 uA
     - 0.824
     - 0.8405
     - 0.824
     - 0.8407
     - 0.824
     - 0.8406
     - 0.824
     - 0.7492
     - 0.7494
     - 0.9334
     - 0.9333
     - pass
   * - x_trim_step
     - at most 0.55 LSB
     - 0.5219
     - 0.5292
     - 0.5219
     - 0.5291
     - 0.522
     - 0.5291
     - 0.5219
     - 0.5181
     - 0.5175
     - 0.5351
     - 0.5353
     - pass
   * - x_trim_monotonic
     - at least 0.45 LSB
     - 0.52
     - 0.527
     - 0.5199
     - 0.5273
     - 0.52
     - 0.5271
     - 0.5199
     - 0.5155
     - 0.5156
     - 0.5332
     - 0.5332
     - pass
   * - x_trim_span
     - at least 15.5 LSB
     - 16.15
     - 16.37
     - 16.15
     - 16.37
     - 16.15
     - 16.37
     - 16.15
     - 16.01
     - 16.01
     - 16.56
     - 16.56
     - pass
   * - x_dac_settling
     - at most 178.5 ns
     - 81.71
     - 30.89
     - 36.36
     - 65.74
     - 71.21
     - 43.56
     - 52.61
     - 38.91
     - 39.11
     - 73.62
     - 30.34
     - pass
   * - x_hold_droop
     - at most 0.25 LSB
     - 0.001625
     - 0.0001924
     - 0.1057
     - 2.265e-05
     - 0.006124
     - 9.38e-05
     - 0.04746
     - 0.09669
     - 0.09666
     - 1.242e-05
     - 0.0002121
     - pass
   * - x_tap_kick
     - at most 0.25 LSB
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - **0.2794** miss
     - **0.2546** miss
     - not run
     - not run
     - fail
