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
were made by ``python3 scripts/crossings.py -j 6`` on commit 2db1ff4 in 16 minutes,
which ran
``signoff sim benches/crossings.toml BENCH --corner CROSSING --out build/crossings/CROSSING/BENCH``
for every bench and crossing. A figure in bold misses the bound named in
its column (3 of 160 figures).

.. list-table::
   :header-rows: 1

   * - crossing
     - bias_block unit_na (nA), at least 160, at most 360
     - trim_dac_block dnl_max_lsb (LSB), at most 1
     - trim_dac_block term_margin_mv (mV), at least 0
     - trim_dac_block leg_margin_mv (mV), at least 0
     - open_loop a0_db (dB), at least 74
     - margin tail_margin_mv (mV), at least 0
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
     - 229.4
     - 0.6187
     - 86.45
     - 86.45
     - 87.53
     - 45.84
     - 16.76
     - 104.5
     - 83.53
     - 73.22
     - 9.797
     - 10.05
     - 104.1
     - 14.26
     - 598.2
     - 39.97
   * - ff_cold
     - 259.6
     - 0.391
     - 88.46
     - 88.46
     - 90.34
     - 66.09
     - 2.699
     - 101.9
     - 68.19
     - 58.27
     - 8.126
     - 8.291
     - 109.5
     - 24.56
     - 598.6
     - 39.98
   * - ff_low_hot
     - 302.2
     - 0.5817
     - 29.63
     - 29.63
     - 79.65
     - 65.82
     - **-11.44, missed**
     - 98.84
     - 55.52
     - 48.94
     - 9.903
     - 10.36
     - 91.35
     - 23.46
     - 595.1
     - 39.93
   * - ff_low_cold
     - 239.7
     - 0.4446
     - 62.94
     - 62.94
     - 89.98
     - 56.65
     - 0.4395
     - 101.1
     - 66.19
     - 56.74
     - 8.005
     - 8.168
     - 118.1
     - 23.33
     - 598.6
     - 39.98
   * - sf_typical
     - 239.4
     - 0.5004
     - 57.15
     - 57.15
     - 89.9
     - 29.34
     - 14.37
     - 104.2
     - 79.27
     - 68.54
     - 8.732
     - 8.922
     - 105.6
     - 18.43
     - 598.6
     - 39.98
   * - fs_typical
     - 238.3
     - 0.482
     - 128.9
     - 128.9
     - 89.98
     - 78.72
     - 4.101
     - 104.2
     - 79.62
     - 68.73
     - 8.731
     - 8.92
     - 118.5
     - 18.4
     - 598.6
     - 39.98
   * - sf_low_hot
     - 263.7
     - 0.617
     - 23.54
     - 23.54
     - 85.22
     - 31.58
     - 14.81
     - 102
     - 70.89
     - 62.06
     - 9.943
     - 10.2
     - 90.01
     - 18.26
     - 597.4
     - 39.96
   * - fs_low_hot
     - 261.7
     - 0.603
     - 95
     - 95
     - 82.85
     - 79.76
     - **-5.344, missed**
     - 101.9
     - 71.06
     - 62.11
     - 9.828
     - 10.2
     - 106.8
     - 18.05
     - 596.8
     - 39.95
   * - ss_rc_best
     - 221.5
     - 0.4736
     - 114
     - 114
     - 90.81
     - 38.06
     - 18.16
     - 100.4
     - 64.44
     - 56.03
     - 8.003
     - 8.171
     - 105.3
     - 21.78
     - 598.7
     - 39.98
   * - ff_rc_worst
     - 262.8
     - 0.5156
     - 61.44
     - 61.44
     - 80.07
     - 69.72
     - **-16.07, missed**
     - 106.2
     - 87.38
     - 75.74
     - 9.598
     - 10.11
     - 92.65
     - 15.49
     - 595.6
     - 39.94

To run the crossings again after a change to the blocks, use
``make crossings`` (``JOBS=N`` sets the number of simulations at once).
The logs of the last run are in ``build/crossings``.
CMRR with mismatch samples
--------------------------

CMRR is lowest at the fast corner, so the cmrr bench was also run over 30
mismatch samples at the two hot fast crossings, with
``signoff sim benches/crossings.toml cmrr --corner CROSSING --samples 30
-j 2 --out build/crossings_cmrr/CROSSING`` on commit 4d25d9e. The
crossings' cmrr row has no samples, so signoff judges only the nominal
run there, and the figures below are read from the 30 samples' logs
(90 values each, codes 0 and ±127). This section is typed in from those
runs, and ``make crossings`` keeps it below the generated table.

.. list-table::
   :header-rows: 1

   * - crossing
     - worst CMRR (dB)
     - where
     - nominal run (dB)
   * - ff_low_hot (ff, 1.08 V, 70 C, passives bcs)
     - 87.19
     - sample 7, code +127
     - 91.35
   * - ff_rc_worst (ff, 1.32 V, 70 C, passives wcs)
     - 88.20
     - sample 7, code +127
     - 92.65

Both clear the 80 dB row and the 86 dB goal.
