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
1.08 V and 85 C with bcs passives is run once, as fast_hot_low. slow_hot_low
differs from the locked slow_hot only in its trim code.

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
   * - slow_hot_low
     - ss
     - 1.08
     - 85
     - wcs
     - 1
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

Of the 14 rows, 12 were met at every corner, and nf_low, power were not. A
cell gives the figure and whether it meets the limit named in its column. The
notch and power rows are judged at the tt crossings alone, because the
specification bounds them at typical only. The slow_cold row repeats a locked
corner, which the configuration holds for its mismatch samples.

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
     - 18.3 met
     - 17.5 met
     - -21.08 met
     - -16.14 met
     - tt only
     - 1.759 met
     - 0.8548 met
     - 5
     - schematic
   * - slow_cold_bcs
     - 15.86 met
     - 14.1 met
     - -15.49 met
     - -12.16 met
     - tt only
     - 1.929 met
     - 0.851 met
     - 4
     - schematic
   * - slow_hot_bcs
     - 15.53 met
     - 14.91 met
     - -15.84 met
     - -13.97 met
     - tt only
     - 2.115 met
     - 0.8488 met
     - 4
     - schematic
   * - fast_cold_wcs
     - 19.18 met
     - 17.59 met
     - -18.4 met
     - -13.03 met
     - tt only
     - 1.514 met
     - 0.828 met
     - 5
     - schematic
   * - fast_hot_wcs
     - 19.98 met
     - 18.83 met
     - -21.63 met
     - -13.72 met
     - tt only
     - 1.459 met
     - 0.8294 met
     - 5
     - schematic
   * - typical_cold_low
     - 16.54 met
     - 14.34 met
     - -14.13 met
     - -11.92 met
     - 14.56 met
     - 1.884 met
     - 0.836 met
     - 3
     - schematic
   * - typical_hot_low
     - 17.18 met
     - 15.85 met
     - -16.05 met
     - -13.37 met
     - 13.75 met
     - 1.875 met
     - 0.8368 met
     - 3
     - schematic
   * - typical_cold_high
     - 19.22 met
     - 17.08 met
     - -18.23 met
     - -13.09 met
     - 14.51 met
     - 1.545 met
     - 0.8436 met
     - 3
     - schematic
   * - typical_hot_high
     - 19.82 met
     - 18.28 met
     - -21.73 met
     - -14 met
     - 13.98 met
     - 1.502 met
     - 0.8439 met
     - 3
     - schematic
   * - slow_hot_low
     - 15.71 met
     - 14.52 met
     - -12.95 met
     - -11.23 met
     - tt only
     - 1.986 met
     - 0.8163 met
     - 4
     - schematic
   * - slow_cold_high
     - 17.86 met
     - 15.92 met
     - -14.66 met
     - -11.39 met
     - tt only
     - 1.617 met
     - 0.8222 met
     - 4
     - schematic
   * - slow_hot_high
     - 18.5 met
     - 17.09 met
     - -16.48 met
     - -12.14 met
     - tt only
     - 1.575 met
     - 0.8243 met
     - 4
     - schematic
   * - fast_cold_low
     - 17.93 met
     - 16.27 met
     - -19.79 met
     - -14.26 met
     - tt only
     - 1.729 met
     - 0.8558 met
     - 5
     - schematic
   * - fast_hot_high
     - 20.72 met
     - 19.71 met
     - -32.75 met
     - -16 met
     - tt only
     - 1.442 met
     - 0.8602 met
     - 5
     - schematic
   * - slow_cold
     - 14.89 met
     - 12.91 met
     - -11.47 met
     - -10.1 met
     - tt only
     - 1.998 met
     - 0.8129 met
     - 4
     - schematic

.. list-table:: Noise figure (noise)
   :header-rows: 1

   * - crossing
     - nf_low (at most 5 dB)
     - nf_high (at most 5.5 dB)
     - trim code
     - source
   * - fast_hot_low
     - 4.567 met
     - 4.506 met
     - 5
     - schematic
   * - slow_cold_bcs
     - 3.814 met
     - 3.62 met
     - 4
     - schematic
   * - slow_hot_bcs
     - 5.008 missed
     - 4.714 met
     - 4
     - schematic
   * - fast_cold_wcs
     - 3.14 met
     - 3.269 met
     - 5
     - schematic
   * - fast_hot_wcs
     - 4.119 met
     - 4.25 met
     - 5
     - schematic
   * - typical_cold_low
     - 3.626 met
     - 3.557 met
     - 3
     - schematic
   * - typical_hot_low
     - 4.663 met
     - 4.55 met
     - 3
     - schematic
   * - typical_cold_high
     - 3.299 met
     - 3.318 met
     - 3
     - schematic
   * - typical_hot_high
     - 4.331 met
     - 4.325 met
     - 3
     - schematic
   * - slow_hot_low
     - 4.766 met
     - 4.626 met
     - 4
     - schematic
   * - slow_cold_high
     - 3.344 met
     - 3.341 met
     - 4
     - schematic
   * - slow_hot_high
     - 4.378 met
     - 4.346 met
     - 4
     - schematic
   * - fast_cold_low
     - 3.509 met
     - 3.481 met
     - 5
     - schematic
   * - fast_hot_high
     - 4.291 met
     - 4.333 met
     - 5
     - schematic
   * - slow_cold
     - 3.742 met
     - 3.648 met
     - 4
     - schematic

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
     - 151.1 met
     - 0.0005 met
     - 0 met
     - 5
     - schematic
   * - slow_cold_bcs
     - tt only
     - 165.5 met
     - 0.0003 met
     - 0 met
     - 4
     - schematic
   * - slow_hot_bcs
     - tt only
     - 154.4 met
     - 0.0003 met
     - 0.0004 met
     - 4
     - schematic
   * - fast_cold_wcs
     - tt only
     - 213.5 met
     - 0.0004 met
     - 0.0001 met
     - 5
     - schematic
   * - fast_hot_wcs
     - tt only
     - 209.4 met
     - 0.0003 met
     - 0.0003 met
     - 5
     - schematic
   * - typical_cold_low
     - 8.158 met
     - 192.7 met
     - 0.0004 met
     - 0 met
     - 3
     - schematic
   * - typical_hot_low
     - 13.06 met
     - 181.1 met
     - 0.0005 met
     - 0.0001 met
     - 3
     - schematic
   * - typical_cold_high
     - 13.32 met
     - 184.9 met
     - 0.0005 met
     - 0.0001 met
     - 3
     - schematic
   * - typical_hot_high
     - 20.3 missed
     - 181.2 met
     - 0.0004 met
     - 0.0003 met
     - 3
     - schematic
   * - slow_hot_low
     - tt only
     - 217.5 met
     - 0.0004 met
     - 0 met
     - 4
     - schematic
   * - slow_cold_high
     - tt only
     - 224.3 met
     - 0.0002 met
     - 0.0001 met
     - 4
     - schematic
   * - slow_hot_high
     - tt only
     - 216.6 met
     - 0.0004 met
     - 0.0002 met
     - 4
     - schematic
   * - fast_cold_low
     - tt only
     - 154.4 met
     - 0.0003 met
     - 0 met
     - 5
     - schematic
   * - fast_hot_high
     - tt only
     - 150.8 met
     - 0.0005 met
     - 0.0002 met
     - 5
     - schematic
   * - slow_cold
     - tt only
     - 235.7 met
     - 0.0005 met
     - 0 met
     - 4
     - schematic

Mismatch at slow_cold
---------------------

30 fixed-seed mismatch samples of the sparam bench run at slow_cold, with the
kit's mismatch model sections of that corner, and S21 at 5.25 GHz is judged
against at least 10 dB.

.. list-table:: S21 at 5.25 GHz, slow_cold samples
   :header-rows: 1

   * - sample
     - s21_5g25_db
     - trim code
   * - 1
     - 12.96 met
     - 4
   * - 2
     - 12.53 met
     - 4
   * - 3
     - 12.78 met
     - 4
   * - 4
     - 12.35 met
     - 4
   * - 5
     - 13.37 met
     - 4
   * - 6
     - 13.32 met
     - 4
   * - 7
     - 12.97 met
     - 4
   * - 8
     - 13 met
     - 4
   * - 9
     - 13.03 met
     - 4
   * - 10
     - 13 met
     - 4
   * - 11
     - 13.09 met
     - 4
   * - 12
     - 13.09 met
     - 4
   * - 13
     - 12.3 met
     - 4
   * - 14
     - 12.42 met
     - 4
   * - 15
     - 12.34 met
     - 4
   * - 16
     - 12.39 met
     - 4
   * - 17
     - 12.81 met
     - 4
   * - 18
     - 12.8 met
     - 4
   * - 19
     - 12.95 met
     - 4
   * - 20
     - 12.86 met
     - 4
   * - 21
     - 12.77 met
     - 4
   * - 22
     - 12.94 met
     - 4
   * - 23
     - 13.42 met
     - 4
   * - 24
     - 13.16 met
     - 4
   * - 25
     - 12.8 met
     - 4
   * - 26
     - 13.1 met
     - 4
   * - 27
     - 12.78 met
     - 4
   * - 28
     - 13.05 met
     - 4
   * - 29
     - 12.97 met
     - 4
   * - 30
     - 12.46 met
     - 4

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
     - 14.8923 dB (at least 10) at slow_cold; 15 values from 14.892 to 20.723
   * - s21_high
     - pass
     - 12.914 dB (at least 10) at slow_cold; 15 values from 12.914 to 19.712
   * - s11_low
     - pass
     - -11.47 dB (at most -7) at slow_cold; 15 values from -32.747 to -11.47
   * - s11_high
     - pass
     - -10.1041 dB (at most -7) at slow_cold; 15 values from -16.137 to -10.104
   * - nf_low
     - fail
     - 5.0085 dB (at most 5) at slow_hot_bcs; 15 values from 3.1396 to 5.0085, 1 outside
   * - nf_high
     - pass
     - 4.7141 dB (at most 5.5) at slow_hot_bcs; 15 values from 3.269 to 4.7141
   * - notch
     - pass
     - 13.7471 dB (at least 10) at typical_hot_low; 4 values from 13.747 to 14.558
   * - k_factor
     - pass
     - 1.4417 (at least 1) at fast_hot_high; 15 values from 1.4417 to 2.1146
   * - delta
     - pass
     - 0.8602 (at most 1) at fast_hot_high; 15 values from 0.8129 to 0.8602
   * - power
     - fail
     - 20.2963 mW (at least 0.01, at most 17) at typical_hot_high; 4 values from 8.1577 to 20.296, 1 outside
   * - startup
     - pass
     - 150.7688 ns (at least 0, at most 1000) at fast_hot_high; 15 values from 150.77 to 235.68
   * - startup_held_state
     - pass
     - 0.0002 mV (at least 0, at most 10) at slow_cold_high; 15 values from 0.0002 to 0.0005
   * - startup_held_supply
     - pass
     - 0 % (at least 0, at most 5) at fast_hot_low; 15 values from 0 to 0.0004
   * - s21_high_mismatch_slow_cold
     - pass
     - 12.2992 dB (at least 10) at slow_cold sample 13; 30 values from 12.299 to 13.419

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
     - 5
     - 6.593
     - 8.167
     - 47.21
     - 30.8
     - 47.95
     - 37.66
     - 0.6037
     - 0.6746
     - 0.3576
     - 5.79
     - 6.565
     - 0.2099
     - 0.2671
   * - slow_cold_bcs
     - passed
     - 4
     - 3.237
     - 4.032
     - 34.32
     - 22.95
     - 35.56
     - 28.55
     - 0.6867
     - 0.7365
     - 0.2931
     - 5.875
     - 6.85
     - 0.2039
     - 0.2454
   * - slow_hot_bcs
     - passed
     - 4
     - 5.291
     - 6.444
     - 40.31
     - 23.36
     - 39.96
     - 27.66
     - 0.6876
     - 0.7532
     - 0.2294
     - 5.86
     - 6.91
     - 0.2049
     - 0.2411
   * - fast_cold_wcs
     - passed
     - 5
     - 4.371
     - 5.522
     - 41.56
     - 29.98
     - 43.73
     - 38.16
     - 0.6112
     - 0.6675
     - 0.6523
     - 5.79
     - 6.455
     - 0.2099
     - 0.2763
   * - fast_hot_wcs
     - passed
     - 5
     - 6.552
     - 8.263
     - 47.03
     - 32.44
     - 48.26
     - 41.07
     - 0.6028
     - 0.6765
     - 0.6205
     - 5.86
     - 6.465
     - 0.2049
     - 0.2755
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
     - 5.835
     - 6.74
     - 0.2067
     - 0.2535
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
     - 5.875
     - 6.75
     - 0.2039
     - 0.2527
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
     - 5.87
     - 6.575
     - 0.2042
     - 0.2663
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
     - 5.925
     - 6.585
     - 0.2004
     - 0.2655
   * - slow_hot_low
     - passed
     - 4
     - 4.29
     - 5.302
     - 35.53
     - 22.03
     - 35.99
     - 26.86
     - 0.6626
     - 0.7247
     - 0.2786
     - 5.93
     - 6.92
     - 0.2001
     - 0.2404
   * - slow_cold_high
     - passed
     - 4
     - 3.546
     - 4.472
     - 36.37
     - 25.12
     - 37.83
     - 31.91
     - 0.695
     - 0.7481
     - 0.5394
     - 5.915
     - 6.73
     - 0.2011
     - 0.2542
   * - slow_hot_high
     - passed
     - 4
     - 5.543
     - 6.963
     - 41.42
     - 26.32
     - 41.58
     - 33.08
     - 0.6935
     - 0.7653
     - 0.487
     - 5.965
     - 6.74
     - 0.1978
     - 0.2535
   * - fast_cold_low
     - passed
     - 5
     - 4.164
     - 5.218
     - 40.27
     - 28.41
     - 42.22
     - 35.71
     - 0.6063
     - 0.6607
     - 0.4023
     - 5.76
     - 6.54
     - 0.2121
     - 0.2692
   * - fast_hot_high
     - passed
     - 5
     - 8.156
     - 10.25
     - 53.65
     - 35.92
     - 54.25
     - 45.15
     - 0.6329
     - 0.7131
     - 0.5693
     - 5.855
     - 6.42
     - 0.2053
     - 0.2793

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
   * - slow_hot_low
     - passed
     - 0 to 7 swept
     - 2
     - 0.8012
     - 1.143
     - 25.82
     - 25.84
     - 25.85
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
   * - slow_hot_low
     - passed
     - no bank
     - 0.2739
     - 188.1
     - 4.424
     - 5.735
     - 22.91
     - 29.69
     - 287
     - 5.158e-07
     - 0.2926
     - 0.0001661
     - 0.0003282
     - 0.0001571
     - 0.0001661
     - 0.0003282
     - 0.0001571
     - 0.0001661
     - 0.0003282
     - 0.0001571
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
