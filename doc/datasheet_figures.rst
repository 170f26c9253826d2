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
     - 13.37
     - 12.82
     - 12.61
     - 13.43
     - 12.31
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
     - -19.75
     - -20.90
     - -16.94
     - -17.39
     - -20.35
   * - Lowest mu, 10 MHz to 20 GHz
     - 1 or more
     - extracted
     - 1.0000029
     - 1.0000037
     - 1.0000022
     - 1.0000021
     - 1.0000039
   * - Lowest mu', 10 MHz to 20 GHz
     - 1 or more
     - extracted
     - 1.00048
     - 1.00051
     - 1.00049
     - 1.00046
     - 1.00052
   * - Q_s at 2.44 GHz
     - 2 or more, 2.5 or less
     - extracted
     - 2.213
     - 2.218
     - 2.301
     - 2.209
     - 2.276
   * - NF at 2.44 GHz, 290 K source (dB)
     - 4 or less (stretch 3 or less)
     - extracted
     - 2.36
     - 2.02
     - 2.81
     - 1.89
     - 2.95
   * - IIP3, tones at 2.440 and 2.460 GHz (dBm)
     - -10 or more (stretch -7 or more)
     - extracted
     - -4.72
     - -7.01
     - 2.69
     - -3.45
     - -3.29
   * - Gain of a tone after power-up (dB)
     - 10 or more
     - extracted
     - 13.31
     - 12.65
     - 12.59
     - 13.40
     - 12.21
   * - Supply power (mW)
     - 30 or less, at tt
     - extracted
     - 5.91
     -
     -
     -
     -
   * - Supply current after a slow ramp (mA)
     - 1 or more
     - extracted
     - 3.29
     - 2.16
     - 6.56
     - 3.71
     - 3.57
   * - Same, lowest of 16 mismatch samples (mA)
     - 1 or more
     - extracted
     - 2.66
     -
     -
     -
     -
   * - Model gain (dB)
     - 10 or more
     - model
     - 13.37
     - 12.81
     - 12.61
     - 13.43
     - 12.30
   * - Model IIP3 against the transistors (dB)
     - 1.5 or less
     - model and extracted
     - 0.20
     - 0.25
     - 0.08
     - 0.30
     - 0.10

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
     - -14.27
     - -23.11
     - -9.69
     - -9.90
     - -26.54
   * - Drain-source voltage of M1 (V)
     - sparam
     - 0.578
     - 0.421
     - 0.763
     - 0.566
     - 0.642
   * - Supply power (mW)
     - powerup
     - 5.91
     - 3.67
     - 12.47
     - 6.31
     - 6.06
   * - Transistor IIP3, model bench (dBm)
     - model
     - -4.72
     - -7.01
     - 2.69
     - -3.45
     - -3.29
   * - Model IIP3 (dBm)
     - model
     - -4.92
     - -7.26
     - 2.77
     - -3.75
     - -3.39
   * - Model a1 (V/V)
     - model
     - 4.6605
     - 4.3737
     - 4.2692
     - 4.6966
     - 4.1225
   * - Model a3 (1/V^2)
     - model
     - -191.0
     - -305.7
     - -27.7
     - -144.2
     - -118.9
   * - Model soft limit (V, 0 for none)
     - model
     - 0.000
     - 0.000
     - 0.503
     - 0.520
     - 0.791
   * - Model NF, from .noise (dB)
     - model
     - 2.36
     - 2.02
     - 2.81
     - 1.89
     - 2.95
