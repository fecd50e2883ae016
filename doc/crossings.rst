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
were made by ``python3 scripts/crossings.py -j 4`` on commit 6c2c8d7 with uncommitted changes to .ci/run, Makefile, layout/ota.py, signoff/input_stage.toml in 7 minutes,
which ran
``signoff sim benches/crossings.toml BENCH --corner CROSSING --out build/crossings/CROSSING/BENCH``
for every bench and crossing. A figure in bold misses the bound named in
its column (1 of 130 figures).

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
     - 88.3
     - 16.46
     - 113.4
     - 101.5
     - 83.22
     - 9.862
     - 10.1
     - 103.3
     - 14.62
     - 598.4
     - 39.98
   * - ff_cold
     - 213.8
     - 0.4796
     - 91.66
     - 9.221
     - 112.3
     - 86.21
     - 67.98
     - 8.427
     - 8.598
     - 106.8
     - 27.64
     - 598.8
     - 39.98
   * - ff_low_hot
     - 258.4
     - 0.6932
     - 84.31
     - 3.187
     - 111.2
     - 77.07
     - 59.67
     - 10.81
     - 11.16
     - 88.38
     - 30.56
     - 597.1
     - 39.96
   * - ff_low_cold
     - 201
     - 0.5446
     - 91.27
     - 7.314
     - 111.6
     - 83.93
     - 66.21
     - 8.287
     - 8.456
     - 117
     - 26.34
     - 598.8
     - 39.98
   * - sf_typical
     - 177
     - 0.5856
     - 90.68
     - 15.51
     - 113.2
     - 96.27
     - 77.89
     - 8.822
     - 9.01
     - 108.4
     - 19.14
     - 598.7
     - 39.98
   * - fs_typical
     - 227.6
     - 0.545
     - 90.75
     - 6.201
     - 113.1
     - 96.5
     - 77.97
     - 8.82
     - 9.011
     - 117.9
     - 19.11
     - 598.8
     - 39.98
   * - sf_low_hot
     - 205
     - 0.7261
     - 86.63
     - 20.54
     - 112.8
     - 90.63
     - 72.62
     - 10.27
     - 10.52
     - 90.31
     - 20.54
     - 597.8
     - 39.97
   * - fs_low_hot
     - 254.4
     - 0.6823
     - 85.64
     - 2.481
     - 112.5
     - 90.57
     - 72.51
     - 10.21
     - 10.53
     - 106.1
     - 20.35
     - 597.7
     - 39.97
   * - ss_rc_best
     - 180.2
     - 0.5613
     - 92.08
     - 24.08
     - 111
     - 82.48
     - 65.82
     - 8.283
     - 8.451
     - 103.6
     - 24.68
     - 598.9
     - 39.98
   * - ff_rc_worst
     - 235
     - 0.594
     - 81.25
     - **-11.46, missed**
     - 114.8
     - 105.1
     - 85.63
     - 9.736
     - 10.19
     - 95.49
     - 15.92
     - 596.2
     - 39.94

To run the crossings again after a change to the blocks, use
``make crossings`` (``JOBS=N`` sets the number of simulations at once).
The logs of the last run are in ``build/crossings``.
