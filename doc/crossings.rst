Crossings
=========

The crossings are supply, temperature and process combinations inside the
specification's ranges (1.08 to 1.32 V, -40 to 85 C) that the four locked
corners leave out. They run outside CI with ``make crossings``, which writes a
configuration of its own under build/crossings/ with the crossings in place of
the locked corners and the binding rows of the sparam, noise and held start-up
benches, and runs it with ``signoff run build/crossings/crossings.toml --only
spec``. The block benches of benches/blocks/ run at every crossing through
``scripts/run_block.py``. Each crossing takes the trim code of a locked corner
of the same process (corner_number 0 for tt, 1 for ss, 3 for ff), so the
tables show how far the code chosen at the locked corners carries. Every
figure is recorded, failures too, and the source column names the netlist
that was simulated.

Corners
-------

Exact repeats of a locked corner (ss at 1.08 V and -40 C with wcs passives, ff
at 1.32 V and -40 C with bcs passives) are left out, and the ff crossing at
1.08 V and 85 C with bcs passives is run once, as fast_hot_low. ss at 1.08 V
and 85 C with wcs passives is the locked slow_hot, whose code is the ss code,
so it is left out too.

.. list-table:: Crossings
   :header-rows: 1

   * - corner
     - process
     - vdd (V)
     - temp (C)
     - passives
     - corner_number
     - use
   * - fast_hot_low
     - ff
     - 1.08
     - 85
     - bcs
     - 3
     - crossing
   * - slow_cold_bcs
     - ss
     - 1.08
     - -40
     - bcs
     - 1
     - crossing
   * - slow_hot_bcs
     - ss
     - 1.08
     - 85
     - bcs
     - 1
     - crossing
   * - fast_cold_wcs
     - ff
     - 1.32
     - -40
     - wcs
     - 3
     - crossing
   * - fast_hot_wcs
     - ff
     - 1.32
     - 85
     - wcs
     - 3
     - crossing
   * - typical_cold_low
     - tt
     - 1.08
     - -40
     - typ
     - 0
     - crossing
   * - typical_hot_low
     - tt
     - 1.08
     - 85
     - typ
     - 0
     - crossing
   * - typical_cold_high
     - tt
     - 1.32
     - -40
     - typ
     - 0
     - crossing
   * - typical_hot_high
     - tt
     - 1.32
     - 85
     - typ
     - 0
     - crossing
   * - slow_cold_high
     - ss
     - 1.32
     - -40
     - wcs
     - 1
     - crossing
   * - slow_hot_high
     - ss
     - 1.32
     - 85
     - wcs
     - 1
     - crossing
   * - fast_cold_low
     - ff
     - 1.08
     - -40
     - bcs
     - 3
     - crossing
   * - fast_hot_high
     - ff
     - 1.32
     - 85
     - bcs
     - 3
     - crossing
   * - slow_cold
     - ss
     - 1.08
     - -40
     - wcs
     - 1
     - mismatch samples only

Whole LNA
---------

Of the 17 rows, 16 were met at every corner, and power was not. A cell gives
the figure and whether it meets the limit named in its column. The notch and
power rows are judged at the tt crossings alone, because the specification
bounds them at typical only. Typical is 1.2 V and 27 C, which no crossing
repeats, so a power figure above 17 mW at a tt crossing misses no row of the
specification. It is listed in signoff/pending for the power over the supply
and temperature range. The slow_cold row repeats a locked corner, which the
configuration holds for its mismatch samples.

.. list-table:: S-parameters (sparam)
   :header-rows: 1

   * - crossing
     - s21_low (at least 10 dB)
     - s21_high (at least 10 dB)
     - s11_low (at most -7 dB)
     - s11_high (at most -7 dB)
     - notch (at least 10 dB)
     - k_factor (at least 1)
     - delta (at most 1)
     - trim code
     - source
   * - fast_hot_low
     - 18.16 met
     - 18.54 met
     - -19.35 met
     - -11.99 met
     - tt only
     - 1.982 met
     - 0.8565 met
     - 6
     - extracted
   * - slow_cold_bcs
     - 15.61 met
     - 14.76 met
     - -18.97 met
     - -19.75 met
     - tt only
     - 2.349 met
     - 0.8539 met
     - 1
     - extracted
   * - slow_hot_bcs
     - 15.27 met
     - 15.54 met
     - -17.31 met
     - -16.39 met
     - tt only
     - 2.449 met
     - 0.8495 met
     - 1
     - extracted
   * - fast_cold_wcs
     - 19.46 met
     - 18.58 met
     - -24.93 met
     - -15.3 met
     - tt only
     - 1.879 met
     - 0.8327 met
     - 6
     - extracted
   * - fast_hot_wcs
     - 20.18 met
     - 19.77 met
     - -22.75 met
     - -13.64 met
     - tt only
     - 1.818 met
     - 0.8322 met
     - 6
     - extracted
   * - typical_cold_low
     - 16.63 met
     - 15.46 met
     - -17.33 met
     - -21.4 met
     - 13.27 met
     - 2.286 met
     - 0.8392 met
     - 3
     - extracted
   * - typical_hot_low
     - 17.19 met
     - 16.89 met
     - -18.04 met
     - -17.09 met
     - 12.5 met
     - 2.241 met
     - 0.8376 met
     - 3
     - extracted
   * - typical_cold_high
     - 19.3 met
     - 18.1 met
     - -26.55 met
     - -14.88 met
     - 13.15 met
     - 1.903 met
     - 0.8482 met
     - 3
     - extracted
   * - typical_hot_high
     - 19.83 met
     - 19.24 met
     - -27.15 met
     - -13.02 met
     - 12.64 met
     - 1.841 met
     - 0.8469 met
     - 3
     - extracted
   * - slow_cold_high
     - 18.44 met
     - 16.68 met
     - -18.37 met
     - -19.68 met
     - tt only
     - 2.075 met
     - 0.8266 met
     - 1
     - extracted
   * - slow_hot_high
     - 19.03 met
     - 17.82 met
     - -20.71 met
     - -17.08 met
     - tt only
     - 2.018 met
     - 0.8261 met
     - 1
     - extracted
   * - fast_cold_low
     - 17.87 met
     - 17.39 met
     - -22.88 met
     - -14.12 met
     - tt only
     - 2.014 met
     - 0.8588 met
     - 6
     - extracted
   * - fast_hot_high
     - 20.59 met
     - 20.66 met
     - -20.17 met
     - -9.71 met
     - tt only
     - 1.648 met
     - 0.8625 met
     - 6
     - extracted
   * - slow_cold
     - 15.48 met
     - 13.76 met
     - -13.55 met
     - -21.29 met
     - tt only
     - 2.516 met
     - 0.8119 met
     - 1
     - extracted

.. list-table:: Noise figure (noise)
   :header-rows: 1

   * - crossing
     - nf_low (at most 5 dB)
     - nf_high (at most 5.5 dB)
     - trim code
     - source
   * - fast_hot_low
     - 3.844 met
     - 3.367 met
     - 6
     - extracted
   * - slow_cold_bcs
     - 3.304 met
     - 2.686 met
     - 1
     - extracted
   * - slow_hot_bcs
     - 4.353 met
     - 3.575 met
     - 1
     - extracted
   * - fast_cold_wcs
     - 2.595 met
     - 2.366 met
     - 6
     - extracted
   * - fast_hot_wcs
     - 3.413 met
     - 3.145 met
     - 6
     - extracted
   * - typical_cold_low
     - 3.1 met
     - 2.606 met
     - 3
     - extracted
   * - typical_hot_low
     - 3.983 met
     - 3.407 met
     - 3
     - extracted
   * - typical_cold_high
     - 2.762 met
     - 2.423 met
     - 3
     - extracted
   * - typical_hot_high
     - 3.637 met
     - 3.23 met
     - 3
     - extracted
   * - slow_cold_high
     - 2.836 met
     - 2.451 met
     - 1
     - extracted
   * - slow_hot_high
     - 3.724 met
     - 3.258 met
     - 1
     - extracted
   * - fast_cold_low
     - 2.95 met
     - 2.542 met
     - 6
     - extracted
   * - fast_hot_high
     - 3.558 met
     - 3.236 met
     - 6
     - extracted
   * - slow_cold
     - 3.243 met
     - 2.692 met
     - 1
     - extracted

.. list-table:: Start-up from the held reference (startup_held)
   :header-rows: 1

   * - crossing
     - power (at least 0.01 mW, at most 17 mW)
     - startup (at least 0 ns, at most 1000 ns)
     - startup_held_state (at least 0 mV, at most 10 mV)
     - startup_held_supply (at least 0 %, at most 5 %)
     - trim code
     - source
   * - fast_hot_low
     - tt only
     - 152.2 met
     - 0.0004 met
     - 0 met
     - 6
     - extracted
   * - slow_cold_bcs
     - tt only
     - 167.2 met
     - 0.0004 met
     - 0 met
     - 1
     - extracted
   * - slow_hot_bcs
     - tt only
     - 157.1 met
     - 0.0005 met
     - 0.0001 met
     - 1
     - extracted
   * - fast_cold_wcs
     - tt only
     - 212.2 met
     - 0.0003 met
     - 0.0003 met
     - 6
     - extracted
   * - fast_hot_wcs
     - tt only
     - 208.9 met
     - 0.0005 met
     - 0.0001 met
     - 6
     - extracted
   * - typical_cold_low
     - 8.158 met
     - 193 met
     - 0.0004 met
     - 0 met
     - 3
     - extracted
   * - typical_hot_low
     - 13.06 met
     - 182.4 met
     - 0.0005 met
     - 0.0004 met
     - 3
     - extracted
   * - typical_cold_high
     - 13.32 met
     - 185.2 met
     - 0.0004 met
     - 0.0002 met
     - 3
     - extracted
   * - typical_hot_high
     - 20.3 missed
     - 180.9 met
     - 0.0004 met
     - 0.0001 met
     - 3
     - extracted
   * - slow_cold_high
     - tt only
     - 224.4 met
     - 0.0002 met
     - 0 met
     - 1
     - extracted
   * - slow_hot_high
     - tt only
     - 217.3 met
     - 0.0003 met
     - 0.0002 met
     - 1
     - extracted
   * - fast_cold_low
     - tt only
     - 154.5 met
     - 0.0004 met
     - 0 met
     - 6
     - extracted
   * - fast_hot_high
     - tt only
     - 151.8 met
     - 0.0004 met
     - 0.0002 met
     - 6
     - extracted
   * - slow_cold
     - tt only
     - 236.1 met
     - 0.0004 met
     - 0.0001 met
     - 1
     - extracted

Mismatch at slow_cold
---------------------

30 fixed-seed mismatch samples of the sparam bench run at slow_cold, with the
kit's mismatch model sections of that corner, and each figure is judged
against the limit of its locked mismatch row (s21_2g44_db at least 10 dB,
s21_5g25_db at least 10 dB, s11_low_max_db at most -7 dB, s11_high_max_db at
most -7 dB).

.. list-table:: Mismatch samples at slow_cold
   :header-rows: 1

   * - sample
     - s21_2g44_db
     - s21_5g25_db
     - s11_low_max_db
     - s11_high_max_db
     - trim code
   * - 1
     - 15.25 met
     - 13.49 met
     - -13.29 met
     - -20.8 met
     - 1
   * - 2
     - 15.6 met
     - 13.85 met
     - -13.55 met
     - -21.13 met
     - 1
   * - 3
     - 15.64 met
     - 13.84 met
     - -13.24 met
     - -21.05 met
     - 1
   * - 4
     - 15.49 met
     - 13.68 met
     - -13.19 met
     - -20.42 met
     - 1
   * - 5
     - 15.42 met
     - 13.69 met
     - -13.48 met
     - -21.08 met
     - 1
   * - 6
     - 15.36 met
     - 13.62 met
     - -13.48 met
     - -21.1 met
     - 1
   * - 7
     - 15.09 met
     - 13.3 met
     - -12.91 met
     - -20.11 met
     - 1
   * - 8
     - 15.9 met
     - 14.21 met
     - -14.35 met
     - -22.65 met
     - 1
   * - 9
     - 15.55 met
     - 13.86 met
     - -13.75 met
     - -21.68 met
     - 1
   * - 10
     - 15.54 met
     - 13.8 met
     - -13.54 met
     - -21.35 met
     - 1
   * - 11
     - 15.67 met
     - 13.89 met
     - -13.68 met
     - -21.34 met
     - 1
   * - 12
     - 15.72 met
     - 14.02 met
     - -13.73 met
     - -22.09 met
     - 1
   * - 13
     - 15.38 met
     - 13.61 met
     - -13.37 met
     - -20.93 met
     - 1
   * - 14
     - 15.51 met
     - 13.7 met
     - -13.25 met
     - -20.53 met
     - 1
   * - 15
     - 15.64 met
     - 13.86 met
     - -13.49 met
     - -21.41 met
     - 1
   * - 16
     - 15.3 met
     - 13.48 met
     - -13.12 met
     - -20.34 met
     - 1
   * - 17
     - 15.4 met
     - 13.62 met
     - -13.31 met
     - -20.96 met
     - 1
   * - 18
     - 15.9 met
     - 14.22 met
     - -14.11 met
     - -22.73 met
     - 1
   * - 19
     - 15.6 met
     - 13.87 met
     - -13.56 met
     - -21.41 met
     - 1
   * - 20
     - 15.73 met
     - 13.94 met
     - -13.45 met
     - -21.62 met
     - 1
   * - 21
     - 15.44 met
     - 13.64 met
     - -13.4 met
     - -21.03 met
     - 1
   * - 22
     - 15.19 met
     - 13.45 met
     - -13.26 met
     - -20.28 met
     - 1
   * - 23
     - 15.48 met
     - 13.7 met
     - -13.37 met
     - -20.73 met
     - 1
   * - 24
     - 15.38 met
     - 13.62 met
     - -13.38 met
     - -21.03 met
     - 1
   * - 25
     - 15.4 met
     - 13.67 met
     - -13.53 met
     - -21.03 met
     - 1
   * - 26
     - 15.68 met
     - 13.97 met
     - -13.85 met
     - -21.89 met
     - 1
   * - 27
     - 15.52 met
     - 13.82 met
     - -13.6 met
     - -21.21 met
     - 1
   * - 28
     - 15.54 met
     - 13.8 met
     - -13.53 met
     - -21.31 met
     - 1
   * - 29
     - 15.56 met
     - 13.78 met
     - -13.43 met
     - -21.15 met
     - 1
   * - 30
     - 15.45 met
     - 13.64 met
     - -13.33 met
     - -20.72 met
     - 1

Rows as judged
--------------

The worst case of each row over its corners, as signoff reported it.

.. list-table:: Rows
   :header-rows: 1

   * - row
     - status
     - worst case
   * - s21_low
     - pass
     - 15.2674 dB (at least 10) at slow_hot_bcs; 14 values from 15.267 to 20.586
   * - s21_high
     - pass
     - 13.7589 dB (at least 10) at slow_cold; 14 values from 13.759 to 20.665
   * - s11_low
     - pass
     - -13.5509 dB (at most -7) at slow_cold; 14 values from -27.147 to -13.551
   * - s11_high
     - pass
     - -9.7105 dB (at most -7) at fast_hot_high; 14 values from -21.4 to -9.7105
   * - nf_low
     - pass
     - 4.3533 dB (at most 5) at slow_hot_bcs; 14 values from 2.5955 to 4.3533
   * - nf_high
     - pass
     - 3.5755 dB (at most 5.5) at slow_hot_bcs; 14 values from 2.3657 to 3.5755
   * - notch
     - pass
     - 12.4992 dB (at least 10) at typical_hot_low; 4 values from 12.499 to 13.273
   * - k_factor
     - pass
     - 1.6479 (at least 1) at fast_hot_high; 14 values from 1.6479 to 2.5161
   * - delta
     - pass
     - 0.8625 (at most 1) at fast_hot_high; 14 values from 0.8119 to 0.8625
   * - power
     - fail
     - 20.2962 mW (at least 0.01, at most 17) at typical_hot_high; 4 values from 8.1576 to 20.296, 1 outside
   * - startup
     - pass
     - 151.8011 ns (at least 0, at most 1000) at fast_hot_high; 14 values from 151.8 to 236.08
   * - startup_held_state
     - pass
     - 0.0002 mV (at least 0, at most 10) at slow_cold_high; 14 values from 0.0002 to 0.0005
   * - startup_held_supply
     - pass
     - 0 % (at least 0, at most 5) at fast_hot_low; 14 values from 0 to 0.0004
   * - s21_low_mismatch_slow_cold
     - pass
     - 15.0888 dB (at least 10) at slow_cold sample 7; 30 values from 15.089 to 15.903
   * - s21_high_mismatch_slow_cold
     - pass
     - 13.2962 dB (at least 10) at slow_cold sample 7; 30 values from 13.296 to 14.218
   * - s11_low_mismatch_slow_cold
     - pass
     - -12.913 dB (at most -7) at slow_cold sample 7; 30 values from -14.346 to -12.913
   * - s11_high_mismatch_slow_cold
     - pass
     - -20.1145 dB (at most -7) at slow_cold sample 7; 30 values from -22.73 to -20.114

Block benches
-------------

Each block bench runs on the schematic at every crossing. The block benches
carry no limits, so a run is passed when ngspice ends without an error and the
bench's own checks hold. A figure that a failed measure left out is shown as
missing. The inverter headroom bench sizes a stand-in inverter rather than a
block of the core, so it is not run here.

.. list-table:: Loaded amplifier (amplifier)
   :header-rows: 1

   * - crossing
     - run
     - trim code
     - stage1_ma
     - stage2_ma
     - m1_ms
     - m2_ms
     - m3_ms
     - m4_ms
     - in1_v
     - in2_v
     - vbp_v
     - peak1_ghz
     - peak2_ghz
     - gate1_pf
     - gate2_pf
   * - fast_hot_low
     - passed
     - 6
     - 6.593
     - 8.167
     - 47.21
     - 30.8
     - 47.95
     - 37.66
     - 0.6037
     - 0.6746
     - 0.3576
     - 3.29
     - 8.185
     - 0.585
     - 0.2521
   * - slow_cold_bcs
     - passed
     - 1
     - 3.237
     - 4.032
     - 34.32
     - 22.95
     - 35.56
     - 28.55
     - 0.6867
     - 0.7365
     - 0.2931
     - 5.485
     - 8.59
     - 0.2105
     - 0.2289
   * - slow_hot_bcs
     - passed
     - 1
     - 5.291
     - 6.444
     - 40.31
     - 23.36
     - 39.96
     - 27.66
     - 0.6876
     - 0.7532
     - 0.2294
     - 3.77
     - 8.695
     - 0.4456
     - 0.2234
   * - fast_cold_wcs
     - passed
     - 6
     - 4.371
     - 5.522
     - 41.56
     - 29.98
     - 43.73
     - 38.16
     - 0.6112
     - 0.6675
     - 0.6523
     - 5.51
     - 7.985
     - 0.2086
     - 0.2648
   * - fast_hot_wcs
     - passed
     - 6
     - 6.552
     - 8.263
     - 47.03
     - 32.44
     - 48.26
     - 41.07
     - 0.6028
     - 0.6765
     - 0.6205
     - 5.52
     - 8.015
     - 0.2078
     - 0.2629
   * - typical_cold_low
     - passed
     - 3
     - 3.278
     - 4.103
     - 34.08
     - 23.92
     - 35.85
     - 30.03
     - 0.6383
     - 0.689
     - 0.3665
     - 5.495
     - 8.415
     - 0.2097
     - 0.2385
   * - typical_hot_low
     - passed
     - 3
     - 5.313
     - 6.573
     - 40.73
     - 25.65
     - 41.53
     - 31.28
     - 0.6322
     - 0.6986
     - 0.3201
     - 5.39
     - 8.445
     - 0.218
     - 0.2368
   * - typical_cold_high
     - passed
     - 3
     - 4.378
     - 5.522
     - 41.17
     - 28.63
     - 43.1
     - 36.37
     - 0.6662
     - 0.7234
     - 0.5799
     - 5.545
     - 8.165
     - 0.206
     - 0.2533
   * - typical_hot_high
     - passed
     - 3
     - 6.708
     - 8.428
     - 46.95
     - 30.28
     - 47.61
     - 38.04
     - 0.6623
     - 0.738
     - 0.53
     - 3.285
     - 8.19
     - 0.5868
     - 0.2518
   * - slow_cold_high
     - passed
     - 1
     - 3.546
     - 4.472
     - 36.37
     - 25.12
     - 37.83
     - 31.91
     - 0.695
     - 0.7481
     - 0.5394
     - 5.675
     - 8.4
     - 0.1966
     - 0.2393
   * - slow_hot_high
     - passed
     - 1
     - 5.543
     - 6.963
     - 41.42
     - 26.32
     - 41.58
     - 33.08
     - 0.6935
     - 0.7653
     - 0.487
     - 5.655
     - 8.42
     - 0.198
     - 0.2382
   * - fast_cold_low
     - passed
     - 6
     - 4.164
     - 5.218
     - 40.27
     - 28.41
     - 42.22
     - 35.71
     - 0.6063
     - 0.6607
     - 0.4023
     - 5.315
     - 8.13
     - 0.2242
     - 0.2555
   * - fast_hot_high
     - passed
     - 6
     - 8.156
     - 10.25
     - 53.65
     - 35.92
     - 54.25
     - 45.15
     - 0.6329
     - 0.7131
     - 0.5693
     - 3.2
     - 7.96
     - 0.6184
     - 0.2665

.. list-table:: Output network (output_network)
   :header-rows: 1

   * - crossing
     - run
     - trim code
     - best_code
     - bank_range_low
     - bank_range_high
     - unit_q_bit0
     - unit_q_bit1
     - unit_q_bit2
   * - fast_hot_low
     - passed
     - 0 to 7 swept
     - 6
     - 0.8108
     - 1.136
     - 34.83
     - 34.84
     - 34.85
   * - slow_cold_bcs
     - passed
     - 0 to 7 swept
     - 6
     - 0.8109
     - 1.136
     - 37.23
     - 37.26
     - 37.28
   * - slow_hot_bcs
     - passed
     - 0 to 7 swept
     - 6
     - 0.8111
     - 1.136
     - 31.43
     - 31.45
     - 31.47
   * - fast_cold_wcs
     - passed
     - 0 to 7 swept
     - 2
     - 0.7986
     - 1.146
     - 44.93
     - 44.94
     - 44.95
   * - fast_hot_wcs
     - passed
     - 0 to 7 swept
     - 2
     - 0.799
     - 1.145
     - 35.48
     - 35.49
     - 35.5
   * - typical_cold_low
     - passed
     - 0 to 7 swept
     - 4
     - 0.8054
     - 1.14
     - 36.08
     - 36.1
     - 36.12
   * - typical_hot_low
     - passed
     - 0 to 7 swept
     - 4
     - 0.8056
     - 1.14
     - 30.37
     - 30.39
     - 30.4
   * - typical_cold_high
     - passed
     - 0 to 7 swept
     - 4
     - 0.8034
     - 1.142
     - 49.79
     - 49.8
     - 49.81
   * - typical_hot_high
     - passed
     - 0 to 7 swept
     - 4
     - 0.8036
     - 1.142
     - 39.57
     - 39.58
     - 39.59
   * - slow_cold_high
     - passed
     - 0 to 7 swept
     - 2
     - 0.799
     - 1.145
     - 44.34
     - 44.36
     - 44.37
   * - slow_hot_high
     - passed
     - 0 to 7 swept
     - 2
     - 0.7993
     - 1.145
     - 35.06
     - 35.07
     - 35.09
   * - fast_cold_low
     - passed
     - 0 to 7 swept
     - 6
     - 0.8105
     - 1.136
     - 42.26
     - 42.27
     - 42.29
   * - fast_hot_high
     - passed
     - 0 to 7 swept
     - 6
     - 0.8086
     - 1.138
     - 43.2
     - 43.21
     - 43.22

.. list-table:: Reference (reference)
   :header-rows: 1

   * - crossing
     - run
     - trim code
     - vbp_v
     - diode_finger_ua
     - m2_ma
     - m4_ma
     - m2_gm_ms
     - m4_gm_ms
     - reference_ua
     - startup_injection_na
     - startup_pullup_ua
     - fast_vbp_error_mv
     - fast_node_error_mv
     - fast_current_error_pct
     - held_vbp_error_mv
     - held_node_error_mv
     - held_current_error_pct
     - slow_vbp_error_mv
     - slow_node_error_mv
     - slow_current_error_pct
   * - fast_hot_low
     - passed
     - no bank
     - 0.3507
     - 270.1
     - 6.547
     - 8.487
     - 30.65
     - 39.73
     - 406.2
     - 6.637e-05
     - 0.4328
     - 0.0004651
     - 0.000464
     - 6.203e-05
     - 0.000465
     - 0.000464
     - 6.205e-05
     - 0.0004652
     - 0.000464
     - 6.197e-05
   * - slow_cold_bcs
     - passed
     - no bank
     - 0.2894
     - 147.6
     - 3.408
     - 4.418
     - 24.07
     - 31.21
     - 226.5
     - 6.206e-13
     - 0.443
     - 0.0001539
     - 0.0002792
     - 8.477e-05
     - 0.0001539
     - 0.0002792
     - 8.477e-05
     - 0.000154
     - 0.0002791
     - 8.486e-05
   * - slow_hot_bcs
     - passed
     - no bank
     - 0.2239
     - 239.6
     - 5.554
     - 7.2
     - 25.06
     - 32.48
     - 369.8
     - 1.115e-06
     - 0.2904
     - 0.0001948
     - 0.0002556
     - 5.61e-05
     - 0.0001947
     - 0.0002555
     - 5.608e-05
     - 0.0001948
     - 0.0002556
     - 5.612e-05
   * - fast_cold_wcs
     - passed
     - no bank
     - 0.6476
     - 158.4
     - 4.37
     - 5.664
     - 29.99
     - 38.87
     - 229.5
     - 1.036e-08
     - 1.045
     - 0.0002616
     - 0.0003507
     - 3.13e-06
     - 0.0002617
     - 0.0003506
     - 3.046e-06
     - 0.000262
     - 0.0003504
     - 2.859e-06
   * - fast_hot_wcs
     - passed
     - no bank
     - 0.6134
     - 240.3
     - 6.518
     - 8.449
     - 32.34
     - 41.92
     - 352.7
     - 0.0002007
     - 0.6912
     - 0.0007622
     - 0.0004683
     - 4.139e-05
     - 0.0007622
     - 0.0004683
     - 4.14e-05
     - 0.0007621
     - 0.0004682
     - 4.134e-05
   * - typical_cold_low
     - passed
     - no bank
     - 0.3629
     - 139.9
     - 3.338
     - 4.327
     - 24.32
     - 31.52
     - 210.8
     - 1.028e-10
     - 0.5431
     - 0.0001119
     - 0.0001642
     - 0.0002318
     - 0.0001119
     - 0.0001642
     - 0.0002318
     - 0.0001119
     - 0.0001642
     - 0.0002318
   * - typical_hot_low
     - passed
     - no bank
     - 0.3144
     - 224.8
     - 5.372
     - 6.963
     - 26.08
     - 33.8
     - 340.3
     - 8.276e-06
     - 0.3583
     - 0.0004111
     - 0.0003492
     - 0.0001106
     - 0.0004111
     - 0.0003492
     - 0.0001106
     - 0.0004111
     - 0.0003492
     - 0.0001106
   * - typical_cold_high
     - passed
     - no bank
     - 0.575
     - 167.9
     - 4.484
     - 5.813
     - 29.15
     - 37.79
     - 246.8
     - 1.426e-10
     - 0.9354
     - 0.00979
     - 0.01191
     - 0.004971
     - 0.00979
     - 0.01191
     - 0.004971
     - 0.00979
     - 0.01191
     - 0.004971
   * - typical_hot_high
     - passed
     - no bank
     - 0.5226
     - 259.2
     - 6.816
     - 8.836
     - 30.79
     - 39.92
     - 385.3
     - 8.683e-06
     - 0.6024
     - 0.0004401
     - 0.000496
     - 9.276e-05
     - 0.0004401
     - 0.000496
     - 9.276e-05
     - 0.0004401
     - 0.000496
     - 9.276e-05
   * - slow_cold_high
     - passed
     - no bank
     - 0.5352
     - 140.9
     - 3.693
     - 4.788
     - 25.85
     - 33.51
     - 208.7
     - 5.174e-12
     - 0.8182
     - 0.0002923
     - 0.0004085
     - 0.0002361
     - 0.0002921
     - 0.0004086
     - 0.0002362
     - 0.0002922
     - 0.0004086
     - 0.0002362
   * - slow_hot_high
     - passed
     - no bank
     - 0.4808
     - 220.2
     - 5.709
     - 7.401
     - 27.06
     - 35.08
     - 329.2
     - 8.333e-07
     - 0.5186
     - 0.001054
     - 9.918e-05
     - 3.176e-05
     - 0.001054
     - 9.918e-05
     - 3.176e-05
     - 0.001054
     - 9.919e-05
     - 3.186e-05
   * - fast_cold_low
     - passed
     - no bank
     - 0.398
     - 170.4
     - 4.152
     - 5.382
     - 28.37
     - 36.78
     - 254.3
     - 2.72e-09
     - 0.6468
     - 0.000274
     - 0.0004309
     - 4.604e-05
     - 0.000274
     - 0.0004309
     - 4.604e-05
     - 0.000274
     - 0.0004308
     - 4.598e-05
   * - fast_hot_high
     - passed
     - no bank
     - 0.5604
     - 307.4
     - 8.189
     - 10.61
     - 36.12
     - 46.82
     - 455
     - 6.503e-05
     - 0.6866
     - 0.0005642
     - 0.0005093
     - 9.394e-07
     - 0.0005642
     - 0.0005093
     - 9.415e-07
     - 0.000564
     - 0.0005092
     - 8.439e-07
