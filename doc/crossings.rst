.. Written by scripts/crossings_table.py from the run below. Do not edit it by hand:
   run `make crossings` to renew it.

Crossings of the specification's ranges
=======================================

The locked corners pair fast transistors only with low-resistance passives, and hot only
with fast. The block benches are therefore run again at the crossings below, which
mix the MOS corner, supply, temperature and passive corners the other way round. Each
row holds the specification's limit under a name of its own.

Run: ``signoff run signoff/crossings.toml``, 2026-12-22 04:58 UTC, schematic with cdac_array extracted from its layout. Verdict: PASS.
Figures that miss their limit or are missing: 0.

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
   * - x_tap_kick
     - at most 0.25 LSB
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - not run
     - 0.18
     - 0.1579
     - not run
     - not run
     - pass
   * - x_ref_history
     - at most 0.1 LSB
     - 0.00508
     - 0.00162
     - 0.005652
     - 0.002376
     - 0.004461
     - 0.003169
     - 0.004358
     - 0.003971
     - 0.01935
     - 0.002155
     - 0.0005367
     - pass
   * - x_dac_settling
     - at most 178.5 ns
     - 89.89
     - 34.11
     - 41.47
     - 72.18
     - 78.28
     - 46.84
     - 57.44
     - 42.74
     - 44.25
     - 82.85
     - 32.9
     - pass
   * - x_comparator_noise (temp=85)
     - at most 120 uV
     - 85.3
     - 85.27
     - 86.69
     - 86.37
     - 86.37
     - 84.82
     - 84.82
     - 80.62
     - 83.11
     - 93.01
     - 92.4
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
     - 0.9327
     - 0.9659
     - 0.9525
     - 0.9808
     - 0.9729
     - 0.9006
     - 0.8699
     - 0.9967
     - 0.9606
     - pass
   * - x_soa
     - at most 1.6 V
     - 1.373
     - 1.518
     - 1.321
     - 1.43
     - 1.381
     - 1.367
     - 1.318
     - 1.458
     - 1.331
     - 1.414
     - 1.508
     - pass
   * - x_ladder_current
     - at most 1 uA
     - 0.8104
     - 0.8267
     - 0.8104
     - 0.8268
     - 0.8104
     - 0.8268
     - 0.8104
     - 0.7368
     - 0.7371
     - 0.918
     - 0.9179
     - pass
   * - x_trim_step
     - at most 0.55 LSB
     - 0.522
     - 0.529
     - 0.5218
     - 0.5291
     - 0.5219
     - 0.5291
     - 0.5218
     - 0.5175
     - 0.5174
     - 0.5351
     - 0.5353
     - pass
   * - x_trim_monotonic
     - at least 0.45 LSB
     - 0.52
     - 0.527
     - 0.5198
     - 0.5271
     - 0.52
     - 0.5271
     - 0.5199
     - 0.5153
     - 0.5155
     - 0.5332
     - 0.5331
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
   * - x_hold_droop
     - at most 0.25 LSB
     - 0.001618
     - 0.0001915
     - 0.1052
     - 2.255e-05
     - 0.006097
     - 9.338e-05
     - 0.04725
     - 0.09625
     - 0.09622
     - 1.237e-05
     - 0.0002112
     - pass
