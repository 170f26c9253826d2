.. Written by scripts/datasheet_table.py (`make datasheet-table`) from
   build/signoff/partrack_lna of the last `make signoff`. Do not edit by hand.

.. list-table:: Figures at the five corners
   :header-rows: 1
   :widths: 30 14 12 9 9 9 9 9

   * - Figure
     - Limit
     - Source
     - tt
     - ss_cold
     - ff_hot
     - ff_cold
     - ff_hot_rchigh
   * - S21 at 2.44 GHz (dB)
     - 10 or more
     - extracted
     - 13.03
     - 12.40
     - 13.35
     - 13.75
     - 12.54
   * - S21 at 2.44 GHz, lowest of 16 mismatch samples (dB)
     - 10 or more
     - extracted
     - 12.51
     -
     -
     -
     -
   * - Highest S11, 2.400 to 2.4835 GHz (dB)
     - -8 or less
     - extracted
     - -17.87
     - -18.23
     - -17.41
     - -17.91
     - -16.93
   * - Lowest mu, 10 MHz to 20 GHz
     - 1 or more
     - extracted
     - 1.0000033
     - 1.0000042
     - 1.0000025
     - 1.0000024
     - 1.0000044
   * - Lowest mu', 10 MHz to 20 GHz
     - 1 or more
     - extracted
     - 1.00057
     - 1.00060
     - 1.00054
     - 1.00052
     - 1.00058
   * - Q_s at 2.44 GHz
     - 2 or more, 2.5 or less
     - extracted
     - 2.116
     - 2.119
     - 2.100
     - 2.066
     - 2.085
   * - NF at 2.44 GHz, 290 K source (dB)
     - 4 or less (stretch 3 or less)
     - extracted
     - 2.49
     - 2.13
     - 2.88
     - 1.97
     - 3.02
   * - IIP3, tones at 2.440 and 2.460 GHz (dBm)
     - -10 or more (stretch -7 or more)
     - extracted
     - -3.34
     - -5.70
     - -1.62
     - -4.00
     - -4.53
   * - Gain of a tone after power-up (dB)
     - 10 or more
     - extracted
     - 12.97
     - 12.23
     - 13.32
     - 13.71
     - 12.37
   * - Supply power (mW)
     - 30 or less, at tt
     - extracted
     - 6.25
     -
     -
     -
     -
   * - Supply current after a slow ramp (mA)
     - 1 or more
     - extracted
     - 3.47
     - 2.28
     - 5.49
     - 3.72
     - 3.13
   * - Same, lowest of 16 mismatch samples (mA)
     - 1 or more
     - extracted
     - 2.85
     -
     -
     -
     -
   * - Model gain (dB)
     - 10 or more
     - model
     - 13.02
     - 12.39
     - 13.34
     - 13.74
     - 12.53
   * - Model IIP3 against the transistors (dB)
     - 1.5 or less
     - model and extracted
     - 0.24
     - 0.24
     - 0.21
     - 0.05
     - 0.10
   * - Conductance of lna_load at the tank port (mS)
     - 0.55 or more, 1 or less
     - schematic
     - 0.767
     - 0.782
     - 0.768
     - 0.826
     - 0.785

.. list-table:: Figures for information, same run
   :header-rows: 1
   :widths: 34 10 11 11 11 11 11

   * - Figure
     - Bench
     - tt
     - ss_cold
     - ff_hot
     - ff_cold
     - ff_hot_rchigh
   * - S22 at 2.44 GHz (dB)
     - sparam
     - -17.89
     - -19.28
     - -12.67
     - -12.82
     - -19.85
   * - S12 at 2.44 GHz (dB)
     - sparam
     - -27.62
     - -28.10
     - -27.31
     - -27.58
     - -27.61
   * - Lowest mu inside the sweep
     - sparam
     - 1.1152
     - 1.1295
     - 1.1046
     - 1.0910
     - 1.1485
   * - Lowest mu' inside the sweep
     - sparam
     - 3.1425
     - 3.5334
     - 2.7968
     - 2.8179
     - 1.0046
   * - Drain-source voltage of M1 (V)
     - sparam
     - 0.602
     - 0.441
     - 0.753
     - 0.578
     - 0.623
   * - Supply power (mW)
     - powerup
     - 6.25
     - 3.87
     - 10.44
     - 6.33
     - 5.32
   * - Transistor IIP3, model bench (dBm)
     - model
     - -3.34
     - -5.70
     - -1.62
     - -4.00
     - -4.53
   * - Model IIP3 (dBm)
     - model
     - -3.58
     - -5.94
     - -1.41
     - -4.05
     - -4.62
   * - Model a1 (V/V)
     - model
     - 4.4783
     - 4.1633
     - 4.6478
     - 4.8648
     - 4.2304
   * - Model a3 (1/V^2)
     - model
     - -135.3
     - -215.2
     - -84.3
     - -163.5
     - -162.1
   * - Model soft limit (V, 0 for none)
     - model
     - 0.000
     - 0.000
     - 0.677
     - 0.000
     - 0.000
   * - Model NF, from .noise (dB)
     - model
     - 2.49
     - 2.13
     - 2.88
     - 1.97
     - 3.02

.. list-table:: High gain, power-down, mode change and wake-up, same run
   :header-rows: 1
   :widths: 30 14 12 9 9 9 9 9

   * - Figure
     - Limit
     - Source
     - tt
     - ss_cold
     - ff_hot
     - ff_cold
     - ff_hot_rchigh
   * - S21 at 2.44 GHz (dB)
     - 15 or more
     - extracted
     - 13.97
     - 13.35
     - 14.00
     - 14.81
     - 13.31
   * - Highest S11, 2.400 to 2.4835 GHz (dB)
     - -8 or less
     - extracted
     - -16.96
     - -17.20
     - -16.56
     - -16.90
     - -16.25
   * - Lowest mu, 10 MHz to 20 GHz
     - 1 or more
     - extracted
     - 1.0000033
     - 1.0000043
     - 1.0000025
     - 1.0000025
     - 1.0000044
   * - Lowest mu', 10 MHz to 20 GHz
     - 1 or more
     - extracted
     - 1.00055
     - 1.00058
     - 1.00054
     - 1.00050
     - 1.00057
   * - NF at 2.44 GHz, 290 K source (dB)
     - 3 or less
     - extracted
     - 2.42
     - 2.06
     - 2.83
     - 1.92
     - 2.95
   * - IIP3, tones at 2.440 and 2.460 GHz (dBm)
     - -15 or more
     - extracted
     - -1.82
     - -5.62
     - 0.26
     - -2.31
     - -3.80
   * - Supply power (mW)
     - 30 or less, at tt
     - extracted
     - 9.39
     -
     -
     -
     -
   * - Supply current after a slow ramp (mA)
     - 4.5 or more, at tt
     - extracted
     - 5.22
     -
     -
     -
     -
   * - Model IIP3 against the transistors (dB)
     - 1.5 or less
     - model and extracted
     - 0.07
     - 0.12
     - 0.10
     - 0.27
     - 0.08
   * - Conductance of lna_load at the tank port (mS)
     - 0.08 or more, 0.45 or less
     - schematic
     - 0.201
     - 0.283
     - 0.172
     - 0.127
     - 0.312
   * - Gain 2 us after hg changes, from its final value (dB)
     - 0.5 or less
     - extracted
     - 0.0002
     - 0.0009
     - 0.0000
     - 0.0000
     - 0.0018
   * - Final gain after hg falls (dB)
     - 10 or more
     - extracted
     - 13.01
     - 12.36
     - 13.34
     - 13.73
     - 12.51
   * - Final gain after hg rises (dB)
     - 15 or more
     - extracted
     - 13.96
     - 13.31
     - 13.99
     - 14.79
     - 13.29
   * - Supply current in power-down (uA)
     - 1 or less, at tt
     - extracted
     - 0.00050
     -
     -
     -
     -
   * - Gain 2 us after en rises, from its final value (dB)
     - 1 or less
     - extracted
     - 0.0016
     - 0.0133
     - 0.0002
     - 0.0002
     - 0.0194
   * - Final gain after en rises (dB)
     - 10 or more
     - extracted
     - 13.00
     - 12.36
     - 13.33
     - 13.72
     - 12.51
   * - Supply current after en rises (mA)
     - 1 or more
     - extracted
     - 3.48
     - 2.28
     - 5.49
     - 3.72
     - 3.13
   * - Time constant after hg changes, no tone (us)
     - 0.5 or less
     - extracted
     - 0.259
     - 0.306
     - 0.223
     - 0.199
     - 0.351
   * - Time constant after en rises, no tone (us)
     - 1 or less
     - extracted
     - 0.545
     - 0.746
     - 0.397
     - 0.450
     - 0.731

.. list-table:: High gain, figures for information, same run
   :header-rows: 1
   :widths: 34 10 11 11 11 11 11

   * - Figure
     - Bench
     - tt
     - ss_cold
     - ff_hot
     - ff_cold
     - ff_hot_rchigh
   * - S22 at 2.44 GHz (dB)
     - sparam
     - -16.07
     - -15.70
     - -12.56
     - -12.43
     - -16.37
   * - S12 at 2.44 GHz (dB)
     - sparam
     - -27.25
     - -27.84
     - -26.70
     - -27.05
     - -27.40
   * - Drain-source voltage of M1 (V)
     - sparam
     - 0.486
     - 0.335
     - 0.640
     - 0.471
     - 0.488
   * - Gate-source voltage of M1 (V)
     - sparam
     - 1.052
     - 1.028
     - 1.146
     - 1.021
     - 0.964
   * - Q_s at 2.44 GHz
     - sparam
     - 2.059
     - 2.050
     - 2.082
     - 2.011
     - 2.032
