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
     - 14.48
     - 13.95
     - 14.68
     - 14.99
     - 14.16
   * - S21 at 2.44 GHz, lowest of 16 mismatch samples (dB)
     - 10 or more
     - extracted
     - 14.13
     -
     -
     -
     -
   * - Guaranteed S21, lowest of 16 mismatch samples (dB)
     - 11 or more, at ss_cold, ff_hot_rchigh
     - extracted
     -
     - 13.34
     -
     -
     - 13.81
   * - Highest S11, 2.400 to 2.4835 GHz (dB)
     - -8 or less
     - extracted
     - -19.82
     - -19.90
     - -19.64
     - -19.54
     - -21.57
   * - Highest S22, 2.400 to 2.4835 GHz (dB)
     - -8 or less
     - extracted
     - -16.29
     - -13.90
     - -10.33
     - -10.09
     - -13.39
   * - Lowest mu, 10 MHz to 20 GHz
     - 1 or more
     - extracted
     - 1.0000014
     - 1.0000019
     - 1.0000011
     - 1.0000010
     - 1.0000020
   * - Lowest mu', 10 MHz to 20 GHz
     - 1 or more
     - extracted
     - 1.00061
     - 1.00063
     - 1.00058
     - 1.00056
     - 1.00062
   * - Q_s at 2.44 GHz
     - 2 or more, 2.5 or less
     - extracted
     - 2.194
     - 2.197
     - 2.188
     - 2.159
     - 2.157
   * - NF at 2.44 GHz, 290 K source (dB)
     - 4 or less (stretch 3 or less)
     - extracted
     - 2.45
     - 2.09
     - 2.84
     - 1.93
     - 2.97
   * - IIP3, tones at 2.440 and 2.460 GHz (dBm)
     - -10 or more (stretch -7 or more)
     - extracted
     - -3.86
     - -6.20
     - -2.50
     - -4.95
     - -5.21
   * - Gain of a tone after power-up (dB)
     - 10 or more
     - extracted
     - 14.43
     - 13.77
     - 14.65
     - 14.95
     - 13.99
   * - Supply power (mW)
     - 30 or less, at tt
     - extracted
     - 9.68
     -
     -
     -
     -
   * - Supply current after a slow ramp (mA)
     - 1 or more
     - extracted
     - 5.38
     - 3.52
     - 8.48
     - 5.78
     - 4.83
   * - Same, lowest of 16 mismatch samples (mA)
     - 1 or more
     - extracted
     - 4.63
     -
     -
     -
     -
   * - Model gain (dB)
     - 10 or more
     - model
     - 14.47
     - 13.94
     - 14.67
     - 14.98
     - 14.14
   * - Model gain against the transistors (dB)
     - 0.2 or less
     - model and extracted
     - 0.001
     - 0.001
     - 0.002
     - 0.001
     - 0.000
   * - Model NF against .noise (dB)
     - 0.2 or less
     - model and extracted
     - 0.021
     - 0.017
     - 0.024
     - 0.018
     - 0.022
   * - Model compression error to 3 dB (dB)
     - 0.5 or less
     - model and extracted
     - 0.030
     - 0.005
     - 0.046
     - 0.038
     - 0.009
   * - Model P1dB against the transistors (dB)
     - 1 or less
     - model and extracted
     - 0.082
     - 0.012
     - 0.128
     - 0.012
     - 0.007
   * - Model gain against S21 at 2.0 and 2.9 GHz (dB)
     - 2 or less
     - model and extracted
     - 0.021
     - 0.014
     - 0.028
     - 0.025
     - 0.012
   * - Model IIP3 against the transistors (dB)
     - 1.5 or less
     - model and extracted
     - 0.06
     - 0.10
     - 0.42
     - 0.03
     - 0.02
   * - Model gain through hg and en steps (dB)
     - 0.2 or less
     - model and extracted
     - 0.003
     - 0.001
     - 0.003
     - 0.004
     - 0.002
   * - Model time constants against the transistors (%)
     - 10 or less
     - model and extracted
     - 1.26
     - 3.51
     - 0.27
     - 0.32
     - 3.12
   * - Conductance of lna_load at the tank port (mS)
     - 0.62 or more, 1.13 or less
     - extracted
     - 0.827
     - 0.796
     - 0.862
     - 0.940
     - 0.781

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
   * - S12 at 2.44 GHz (dB)
     - sparam
     - -30.14
     - -30.69
     - -29.67
     - -30.16
     - -29.89
   * - Highest S12, 2.400 to 2.4835 GHz (dB)
     - sparam
     - -30.06
     - -30.48
     - -29.66
     - -30.16
     - -29.66
   * - S21 flatness, 2.400 to 2.4835 GHz (dB)
     - sparam
     - 0.13
     - 0.32
     - 0.10
     - 0.12
     - 0.39
   * - Lowest mu inside the sweep
     - sparam
     - 1.1308
     - 1.1696
     - 1.1008
     - 1.0831
     - 1.1978
   * - Lowest mu' inside the sweep
     - sparam
     - 4.7485
     - 5.3673
     - 3.9983
     - 1.0055
     - 1.0049
   * - Drain-source voltage of M1 (V)
     - sparam
     - 0.594
     - 0.439
     - 0.744
     - 0.566
     - 0.613
   * - Supply power (mW)
     - powerup
     - 9.68
     - 5.99
     - 16.11
     - 9.82
     - 8.21
   * - Input P1dB, model bench's sweep (dBm)
     - model
     - -13.74
     - -15.45
     - -12.93
     - -14.67
     - -14.53
   * - Model IIP3 (dBm)
     - model
     - -3.92
     - -6.30
     - -2.08
     - -4.92
     - -5.23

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
     - 16.30
     - 15.67
     - 16.27
     - 17.10
     - 15.51
   * - Highest S11, 2.400 to 2.4835 GHz (dB)
     - -8 or less
     - extracted
     - -18.87
     - -20.63
     - -16.59
     - -16.68
     - -18.56
   * - Highest S22, 2.400 to 2.4835 GHz (dB)
     - -8 or less
     - extracted
     - -15.91
     - -10.66
     - -13.85
     - -14.01
     - -10.51
   * - Lowest mu, 10 MHz to 20 GHz
     - 1 or more
     - extracted
     - 1.0000014
     - 1.0000019
     - 1.0000011
     - 1.0000010
     - 1.0000020
   * - Lowest mu', 10 MHz to 20 GHz
     - 1 or more
     - extracted
     - 1.00058
     - 1.00060
     - 1.00058
     - 1.00054
     - 1.00060
   * - NF at 2.44 GHz, 290 K source (dB)
     - 3 or less
     - extracted
     - 2.36
     - 2.00
     - 2.76
     - 1.87
     - 2.86
   * - IIP3, tones at 2.440 and 2.460 GHz (dBm)
     - -15 or more
     - extracted
     - -1.85
     - -3.99
     - -3.35
     - -3.82
     - -4.52
   * - Supply power (mW)
     - 30 or less, at tt
     - extracted
     - 13.85
     -
     -
     -
     -
   * - Supply current after a slow ramp (mA)
     - 7 or more, at tt
     - extracted
     - 7.70
     -
     -
     -
     -
   * - Model gain against the transistors (dB)
     - 0.2 or less
     - model and extracted
     - 0.003
     - 0.001
     - 0.003
     - 0.004
     - 0.002
   * - Model NF against .noise (dB)
     - 0.2 or less
     - model and extracted
     - 0.020
     - 0.016
     - 0.024
     - 0.018
     - 0.021
   * - Model compression error to 3 dB (dB)
     - 0.5 or less
     - model and extracted
     - 0.052
     - 0.028
     - 0.054
     - 0.056
     - 0.016
   * - Model P1dB against the transistors (dB)
     - 1 or less
     - model and extracted
     - 0.147
     - 0.029
     - 0.084
     - 0.022
     - 0.001
   * - Model gain against S21 at 2.0 and 2.9 GHz (dB)
     - 2 or less
     - model and extracted
     - 0.017
     - 0.011
     - 0.026
     - 0.022
     - 0.011
   * - Model IIP3 against the transistors (dB)
     - 1.5 or less
     - model and extracted
     - 0.25
     - 0.07
     - 0.08
     - 0.17
     - 0.03
   * - Model gain through hg and en steps (dB)
     - 0.2 or less
     - model and extracted
     - 0.003
     - 0.001
     - 0.003
     - 0.004
     - 0.002
   * - Model time constants against the transistors (%)
     - 10 or less
     - model and extracted
     - 1.73
     - 3.69
     - 1.00
     - 1.13
     - 3.29
   * - Conductance of lna_load at the tank port (mS)
     - 0.074 or more, 0.42 or less
     - extracted
     - 0.178
     - 0.233
     - 0.135
     - 0.121
     - 0.248
   * - Gain 2 us after hg changes, from its final value (dB)
     - 0.5 or less
     - extracted
     - 0.0002
     - 0.0006
     - 0.0000
     - 0.0000
     - 0.0011
   * - Final gain after hg falls (dB)
     - 10 or more
     - extracted
     - 14.46
     - 13.91
     - 14.66
     - 14.96
     - 14.12
   * - Final gain after hg rises (dB)
     - 15 or more
     - extracted
     - 16.28
     - 15.64
     - 16.25
     - 17.08
     - 15.48
   * - Supply current in power-down (uA)
     - 1 or less, at tt
     - extracted
     - 0.00182
     -
     -
     -
     -
   * - Gain 2 us after en rises, from its final value (dB)
     - 1 or less
     - extracted
     - 0.0018
     - 0.0153
     - 0.0003
     - 0.0002
     - 0.0199
   * - Final gain after en rises (dB)
     - 10 or more
     - extracted
     - 14.46
     - 13.92
     - 14.66
     - 14.96
     - 14.13
   * - Gain 1 us after en rises, from its final value (dB)
     - 1 or less (stretch)
     - extracted
     - 0.135
     - 0.632
     - 0.015
     - 0.037
     - 0.551
   * - Supply current after en rises (mA)
     - 1 or more
     - extracted
     - 5.38
     - 3.52
     - 8.48
     - 5.78
     - 4.83
   * - Time constant after hg changes, no tone (us)
     - 0.5 or less
     - extracted
     - 0.249
     - 0.287
     - 0.213
     - 0.191
     - 0.338
   * - Time constant after en rises, no tone (us)
     - 1 or less
     - extracted
     - 0.459
     - 0.641
     - 0.326
     - 0.384
     - 0.588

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
   * - S12 at 2.44 GHz (dB)
     - sparam
     - -29.43
     - -30.35
     - -28.55
     - -28.94
     - -29.48
   * - Highest S12, 2.400 to 2.4835 GHz (dB)
     - sparam
     - -29.27
     - -30.03
     - -28.53
     - -28.92
     - -29.15
   * - S21 flatness, 2.400 to 2.4835 GHz (dB)
     - sparam
     - 0.27
     - 0.50
     - 0.10
     - 0.10
     - 0.58
   * - Input P1dB, model bench's sweep (dBm)
     - model
     - -13.66
     - -14.09
     - -14.12
     - -14.93
     - -14.22
   * - Drain-source voltage of M1 (V)
     - sparam
     - 0.671
     - 0.547
     - 0.756
     - 0.644
     - 0.654
   * - Gate-source voltage of M1 (V)
     - sparam
     - 1.027
     - 1.005
     - 1.123
     - 1.001
     - 0.947
   * - Q_s at 2.44 GHz
     - sparam
     - 2.081
     - 2.068
     - 2.124
     - 2.058
     - 2.042
