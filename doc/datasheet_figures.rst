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
     - 13.39
     - 12.73
     - 13.76
     - 14.17
     - 12.88
   * - S21 at 2.44 GHz, lowest of 16 mismatch samples (dB)
     - 10 or more
     - extracted
     - 12.85
     -
     -
     -
     -
   * - Highest S11, 2.400 to 2.4835 GHz (dB)
     - -8 or less
     - extracted
     - -19.31
     - -19.95
     - -18.92
     - -19.01
     - -21.70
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
     - 1.00058
     - 1.00061
     - 1.00055
     - 1.00053
     - 1.00059
   * - Q_s at 2.44 GHz
     - 2 or more, 2.5 or less
     - extracted
     - 2.203
     - 2.197
     - 2.198
     - 2.164
     - 2.166
   * - NF at 2.44 GHz, 290 K source (dB)
     - 4 or less (stretch 3 or less)
     - extracted
     - 2.46
     - 2.10
     - 2.84
     - 1.93
     - 2.98
   * - IIP3, tones at 2.440 and 2.460 GHz (dBm)
     - -10 or more (stretch -7 or more)
     - extracted
     - -3.79
     - -6.07
     - -2.05
     - -4.46
     - -4.95
   * - Gain of a tone after power-up (dB)
     - 10 or more
     - extracted
     - 13.34
     - 12.55
     - 13.73
     - 14.13
     - 12.70
   * - Supply power (mW)
     - 30 or less, at tt
     - extracted
     - 6.29
     -
     -
     -
     -
   * - Supply current after a slow ramp (mA)
     - 1 or more
     - extracted
     - 3.49
     - 2.29
     - 5.52
     - 3.74
     - 3.15
   * - Same, lowest of 16 mismatch samples (mA)
     - 1 or more
     - extracted
     - 2.86
     -
     -
     -
     -
   * - Model gain (dB)
     - 10 or more
     - model
     - 13.39
     - 12.71
     - 13.75
     - 14.17
     - 12.87
   * - Model IIP3 against the transistors (dB)
     - 1.5 or less
     - model and extracted
     - 0.09
     - 0.17
     - 0.11
     - 0.10
     - 0.08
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
     - -17.29
     - -18.11
     - -12.58
     - -12.75
     - -18.54
   * - S12 at 2.44 GHz (dB)
     - sparam
     - -27.52
     - -28.00
     - -27.19
     - -27.49
     - -27.48
   * - Lowest mu inside the sweep
     - sparam
     - 1.1152
     - 1.1295
     - 1.1046
     - 1.0910
     - 1.1485
   * - Lowest mu' inside the sweep
     - sparam
     - 3.5938
     - 4.1678
     - 1.0050
     - 1.0048
     - 1.0043
   * - Drain-source voltage of M1 (V)
     - sparam
     - 0.602
     - 0.442
     - 0.753
     - 0.578
     - 0.623
   * - Supply power (mW)
     - powerup
     - 6.29
     - 3.89
     - 10.50
     - 6.36
     - 5.35
   * - Transistor IIP3, model bench (dBm)
     - model
     - -3.79
     - -6.07
     - -2.05
     - -4.46
     - -4.95
   * - Model IIP3 (dBm)
     - model
     - -3.88
     - -6.24
     - -1.94
     - -4.56
     - -5.03
   * - Model a1 (V/V)
     - model
     - 4.6707
     - 4.3242
     - 4.8714
     - 5.1110
     - 4.4010
   * - Model a3 (1/V^2)
     - model
     - -151.0
     - -239.5
     - -100.1
     - -193.0
     - -185.2
   * - Model soft limit (V, 0 for none)
     - model
     - 0.000
     - 0.000
     - 0.718
     - 0.000
     - 0.000
   * - Model NF, from .noise (dB)
     - model
     - 2.46
     - 2.10
     - 2.84
     - 1.93
     - 2.98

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
     - 14.37
     - 13.70
     - 14.43
     - 15.27
     - 13.67
   * - Highest S11, 2.400 to 2.4835 GHz (dB)
     - -8 or less
     - extracted
     - -20.95
     - -21.92
     - -19.49
     - -20.36
     - -20.42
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
     - 1.00057
     - 1.00059
     - 1.00056
     - 1.00052
     - 1.00058
   * - NF at 2.44 GHz, 290 K source (dB)
     - 3 or less
     - extracted
     - 2.39
     - 2.03
     - 2.79
     - 1.88
     - 2.91
   * - IIP3, tones at 2.440 and 2.460 GHz (dBm)
     - -15 or more
     - extracted
     - -2.28
     - -6.05
     - -0.20
     - -2.79
     - -4.28
   * - Supply power (mW)
     - 30 or less, at tt
     - extracted
     - 9.44
     -
     -
     -
     -
   * - Supply current after a slow ramp (mA)
     - 4.5 or more, at tt
     - extracted
     - 5.25
     -
     -
     -
     -
   * - Model IIP3 against the transistors (dB)
     - 1.5 or less
     - model and extracted
     - 0.03
     - 0.12
     - 0.01
     - 0.22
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
     - 0.0010
     - 0.0001
     - 0.0000
     - 0.0019
   * - Final gain after hg falls (dB)
     - 10 or more
     - extracted
     - 13.37
     - 12.69
     - 13.75
     - 14.15
     - 12.85
   * - Final gain after hg rises (dB)
     - 15 or more
     - extracted
     - 14.35
     - 13.66
     - 14.42
     - 15.25
     - 13.65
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
     - 0.0018
     - 0.0139
     - 0.0004
     - 0.0002
     - 0.0202
   * - Final gain after en rises (dB)
     - 10 or more
     - extracted
     - 13.37
     - 12.69
     - 13.74
     - 14.15
     - 12.85
   * - Gain 1 us after en rises, from its final value (dB)
     - 1 or less (stretch)
     - extracted
     - 0.122
     - 0.522
     - 0.017
     - 0.036
     - 0.512
   * - Supply current after en rises (mA)
     - 1 or more
     - extracted
     - 3.49
     - 2.29
     - 5.52
     - 3.74
     - 3.15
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
     - 0.546
     - 0.748
     - 0.397
     - 0.450
     - 0.732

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
     - -15.29
     - -14.79
     - -12.35
     - -12.18
     - -15.36
   * - S12 at 2.44 GHz (dB)
     - sparam
     - -27.17
     - -27.78
     - -26.62
     - -26.99
     - -27.30
   * - Drain-source voltage of M1 (V)
     - sparam
     - 0.486
     - 0.335
     - 0.641
     - 0.472
     - 0.488
   * - Gate-source voltage of M1 (V)
     - sparam
     - 1.053
     - 1.029
     - 1.148
     - 1.022
     - 0.965
   * - Q_s at 2.44 GHz
     - sparam
     - 2.150
     - 2.131
     - 2.182
     - 2.114
     - 2.115
