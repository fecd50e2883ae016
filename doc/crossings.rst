Corner crossings
================

The sign-off judges the macro at tt, slow and fast. The specification's
process, supply and temperature ranges also allow the crossings below, at
which the shortest bench of each block is run once, outside CI. Each
crossing is a corner of ``benches/crossings.toml``, whose rows carry the
bounds of the sign-off rows. The cmrr bench runs there without mismatch
samples. A resistor or capacitor corner that is not named is the kit's
typical model.

.. list-table::
   :header-rows: 1

   * - crossing
     - MOS
     - vdd (V)
     - temp (C)
     - rhigh
     - MIM
   * - ss_hot
     - ss
     - 1.08
     - 70
     - wcs
     - wcs
   * - ff_cold
     - ff
     - 1.32
     - 0
     - bcs
     - bcs
   * - ff_low_hot
     - ff
     - 1.08
     - 70
     - bcs
     - bcs
   * - ff_low_cold
     - ff
     - 1.08
     - 0
     - bcs
     - bcs
   * - sf_typical
     - sf
     - 1.2
     - 27
     - typical
     - typical
   * - fs_typical
     - fs
     - 1.2
     - 27
     - typical
     - typical
   * - sf_low_hot
     - sf
     - 1.08
     - 70
     - typical
     - typical
   * - fs_low_hot
     - fs
     - 1.08
     - 70
     - typical
     - typical
   * - ss_rc_best
     - ss
     - 1.08
     - 0
     - bcs
     - bcs
   * - ff_rc_worst
     - ff
     - 1.32
     - 70
     - wcs
     - wcs

Results
-------

The figures are schematic figures, each the worst value of its run. They
were made by ``python3 scripts/crossings.py -j 3`` on commit b58e2e9 in 14 minutes,
which ran
``signoff sim benches/crossings.toml BENCH --corner CROSSING --out build/crossings/CROSSING/BENCH``
for every bench and crossing. A figure in bold misses the bound named in
its column (10 of 130 figures).

.. list-table::
   :header-rows: 1

   * - crossing
     - bias_block unit_vsd_mv (mV), at least 120
     - trim_dac_block dnl_max_lsb (LSB), at most 1
     - open_loop a0_db (dB), at least 74
     - margin sat_margin_mv (mV), at least 0
     - stability pm_input_dm_deg (deg), at least 45
     - stability pm_input_cm_deg (deg), at least 45
     - stability pm_difference_deg (deg), at least 45
     - trim_range positive_mv (mV), at least 7, at most 12
     - trim_range negative_mv (mV), at least 7, at most 12
     - cmrr cmrr_db (dB), at least 80
     - bandwidth f3db_khz (kHz), at least 10
     - gain swing_mv (mV), at least 540, at most 660
     - gain gain_db (dB), at least 39.7, at most 40.3
   * - ss_hot
     - 208.8
     - 0.6865
     - 85.27
     - **-54.2, missed**
     - 112.7
     - 97.23
     - 78.31
     - 10
     - 10.1
     - 99.18
     - 14.86
     - 597.6
     - 39.97
   * - ff_cold
     - 213.8
     - 0.4796
     - 87.79
     - **-43.2, missed**
     - 111.3
     - 82.35
     - 63.14
     - 8.524
     - 8.599
     - 112.5
     - 28.11
     - 598.2
     - 39.97
   * - ff_low_hot
     - 258.4
     - 0.6932
     - 83
     - **-47.5, missed**
     - 110.2
     - 74.17
     - 55.33
     - 11.01
     - 11.16
     - 90.32
     - 31.24
     - 596.7
     - 39.95
   * - ff_low_cold
     - 201
     - 0.5446
     - 87.35
     - **-44.24, missed**
     - 110.6
     - 80.03
     - 61.44
     - 8.383
     - 8.456
     - 114.2
     - 26.79
     - 598.1
     - 39.97
   * - sf_typical
     - 177
     - 0.5856
     - 87.09
     - **-47.26, missed**
     - 112.4
     - 92
     - 72.95
     - 8.93
     - 9.007
     - 109.9
     - 19.45
     - 598
     - 39.97
   * - fs_typical
     - 227.6
     - 0.545
     - 86.81
     - **-50.1, missed**
     - 112.3
     - 92.27
     - 73.02
     - 8.93
     - 9.01
     - 111.5
     - 19.41
     - 598
     - 39.97
   * - sf_low_hot
     - 205
     - 0.7261
     - 84.43
     - **-50.21, missed**
     - 111.9
     - 86.87
     - 67.95
     - 10.41
     - 10.51
     - 91.95
     - 20.9
     - 597.2
     - 39.96
   * - fs_low_hot
     - 254.4
     - 0.6823
     - 83.77
     - **-53.88, missed**
     - 111.7
     - 86.91
     - 67.85
     - 10.4
     - 10.53
     - 100.2
     - 20.77
     - 597.1
     - 39.96
   * - ss_rc_best
     - 180.2
     - 0.5613
     - 88.71
     - **-39.41, missed**
     - 110.1
     - 78.49
     - 61.16
     - 8.382
     - 8.449
     - 101.1
     - 25.1
     - 598.4
     - 39.98
   * - ff_rc_worst
     - 235
     - 0.594
     - 79.87
     - **-59.7, missed**
     - 114.3
     - 101.1
     - 80.77
     - 10.01
     - 10.19
     - 97.18
     - 16.32
     - 595.5
     - 39.93

To run the crossings again after a change to the blocks, use
``make crossings`` (``JOBS=N`` sets the number of simulations at once).
The logs of the last run are in ``build/crossings``.
