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

Each figure is the worst value of its run. The input stage is simulated
from its extracted layout, the other blocks from their schematics. They
were made by ``python3 scripts/crossings.py -j 6`` on commit 385a2dd in 8 minutes,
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
     - 88.31
     - 16.46
     - 113.1
     - 96.67
     - 83.2
     - 9.862
     - 10.1
     - 103.2
     - 14.56
     - 598.4
     - 39.98
   * - ff_cold
     - 213.8
     - 0.4796
     - 91.76
     - 9.221
     - 111.9
     - 82.1
     - 67.96
     - 8.426
     - 8.598
     - 106.7
     - 27.52
     - 598.9
     - 39.98
   * - ff_low_hot
     - 258.4
     - 0.6932
     - 84.39
     - 3.187
     - 111
     - 73.09
     - 59.63
     - 10.81
     - 11.16
     - 88.46
     - 30.38
     - 597.2
     - 39.96
   * - ff_low_cold
     - 201
     - 0.5446
     - 91.38
     - 7.314
     - 111.2
     - 79.81
     - 66.19
     - 8.286
     - 8.455
     - 116.9
     - 26.2
     - 598.8
     - 39.98
   * - sf_typical
     - 177
     - 0.5856
     - 90.74
     - 15.51
     - 112.9
     - 91.67
     - 77.87
     - 8.822
     - 9.01
     - 109.1
     - 19.06
     - 598.7
     - 39.98
   * - fs_typical
     - 227.6
     - 0.545
     - 90.76
     - 6.201
     - 112.7
     - 91.9
     - 77.95
     - 8.82
     - 9.011
     - 117.8
     - 19.02
     - 598.8
     - 39.98
   * - sf_low_hot
     - 205
     - 0.7261
     - 86.7
     - 20.54
     - 112.4
     - 86.23
     - 72.59
     - 10.27
     - 10.52
     - 90.31
     - 20.44
     - 597.9
     - 39.97
   * - fs_low_hot
     - 254.4
     - 0.6823
     - 85.66
     - 2.481
     - 112.2
     - 86.21
     - 72.48
     - 10.21
     - 10.53
     - 106.2
     - 20.25
     - 597.7
     - 39.97
   * - ss_rc_best
     - 180.2
     - 0.5613
     - 92.08
     - 24.08
     - 110.7
     - 78.12
     - 65.79
     - 8.283
     - 8.451
     - 103.6
     - 24.53
     - 599
     - 39.98
   * - ff_rc_worst
     - 235
     - 0.594
     - 81.34
     - **-11.46, missed**
     - 114.4
     - 100.5
     - 85.61
     - 9.736
     - 10.19
     - 95.61
     - 15.87
     - 596.2
     - 39.95

To run the crossings again after a change to the blocks, use
``make crossings`` (``JOBS=N`` sets the number of simulations at once).
The logs of the last run are in ``build/crossings``.
