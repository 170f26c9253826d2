.. Written by scripts/model_curves.py (``make datasheet-model``) from the sign-off run on revision 1545d50. Do not edit by hand.

.. list-table:: Model against the transistors, in size (dB unless stated)
   :header-rows: 1

   * - Corner
     - Mode
     - Gain
     - NF
     - Compression
     - P1dB
     - Band
     - IIP3
     - Modes
     - Time constants (%)
   * - tt
     - normal
     - 0.001
     - 0.021
     - 0.030
     - 0.082
     - 0.021
     - 0.059
     - 0.003
     - 1.262
   * - tt
     - high gain
     - 0.003
     - 0.020
     - 0.052
     - 0.147
     - 0.017
     - 0.255
     - 0.003
     - 1.733
   * - ss_cold
     - normal
     - 0.001
     - 0.017
     - 0.005
     - 0.012
     - 0.014
     - 0.096
     - 0.001
     - 3.511
   * - ss_cold
     - high gain
     - 0.001
     - 0.016
     - 0.028
     - 0.029
     - 0.011
     - 0.066
     - 0.001
     - 3.691
   * - ff_hot
     - normal
     - 0.002
     - 0.024
     - 0.046
     - 0.128
     - 0.028
     - 0.421
     - 0.003
     - 0.270
   * - ff_hot
     - high gain
     - 0.003
     - 0.024
     - 0.054
     - 0.084
     - 0.026
     - 0.081
     - 0.003
     - 0.998
   * - ff_cold
     - normal
     - 0.001
     - 0.018
     - 0.038
     - 0.012
     - 0.025
     - 0.028
     - 0.004
     - 0.317
   * - ff_cold
     - high gain
     - 0.004
     - 0.018
     - 0.056
     - 0.022
     - 0.022
     - 0.172
     - 0.004
     - 1.127
   * - ff_hot_rchigh
     - normal
     - 0.000
     - 0.022
     - 0.009
     - 0.007
     - 0.012
     - 0.022
     - 0.002
     - 3.121
   * - ff_hot_rchigh
     - high gain
     - 0.002
     - 0.021
     - 0.016
     - 0.001
     - 0.011
     - 0.026
     - 0.002
     - 3.288

.. list-table:: Compression and gate-source limit of the transistors, with the model's P1dB
   :header-rows: 1

   * - Corner
     - Mode
     - Transistor P1dB (dBm)
     - Model P1dB (dBm)
     - Input at 1.8 V gate-source peak (dBm)
   * - tt
     - normal
     - -13.74
     - -13.65
     - -6.0
   * - tt
     - high gain
     - -13.66
     - -13.81
     - -6.6
   * - ss_cold
     - normal
     - -15.45
     - -15.44
     - -6.0
   * - ss_cold
     - high gain
     - -14.09
     - -14.06
     - -6.3
   * - ff_hot
     - normal
     - -12.93
     - -13.06
     - -6.3
   * - ff_hot
     - high gain
     - -14.12
     - -14.03
     - -7.7
   * - ff_cold
     - normal
     - -14.67
     - -14.68
     - -5.9
   * - ff_cold
     - high gain
     - -14.93
     - -14.96
     - -6.6
   * - ff_hot_rchigh
     - normal
     - -14.53
     - -14.53
     - -5.3
   * - ff_hot_rchigh
     - high gain
     - -14.22
     - -14.22
     - -5.8

.. list-table:: Fitted parameters
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - ff_cold
     - ff_hot_rchigh
   * - A1
     - 5.2916
     - 4.9799
     - 5.4134
     - 5.6134
     - 5.0976
   * - A3
     - -174.03
     - -282.89
     - -115.45
     - -232.72
     - -227.38
   * - LIMIT_V
     - 0.40367
     - 0.51113
     - 0.3844
     - 0.37565
     - 0.39109
   * - SMOOTH
     - 3
     - 2
     - 3
     - 3
     - 3
   * - NF_DB
     - 2.4516
     - 2.0924
     - 2.8367
     - 1.9308
     - 2.9662
   * - F_IN_HZ
     - 2.5367e+09
     - 2.4572e+09
     - 2.6262e+09
     - 2.6295e+09
     - 2.4798e+09
   * - Q_IN
     - 1.9496
     - 2.1867
     - 1.8172
     - 1.7683
     - 2.0947
   * - F_TANK_HZ
     - 2.3947e+09
     - 2.3635e+09
     - 2.413e+09
     - 2.4179e+09
     - 2.3374e+09
   * - Q_TANK
     - 3.0582
     - 2.7511
     - 3.2132
     - 3.1649
     - 2.884
   * - A1_HG
     - 6.5269
     - 6.0671
     - 6.5057
     - 7.1601
     - 5.9582
   * - A3_HG
     - -138.07
     - -203.83
     - -183.53
     - -219.96
     - -224.92
   * - LIMIT_V_HG
     - 0.41906
     - 0.42514
     - 0.39335
     - 0.37135
     - 0.3844
   * - SMOOTH_HG
     - 3
     - 3
     - 4
     - 4
     - 4
   * - NF_DB_HG
     - 2.3565
     - 1.9952
     - 2.7614
     - 1.8678
     - 2.8608
   * - F_IN_HZ_HG
     - 2.5618e+09
     - 2.4976e+09
     - 2.6359e+09
     - 2.6521e+09
     - 2.5086e+09
   * - Q_IN_HG
     - 1.9605
     - 2.1024
     - 1.8696
     - 1.8032
     - 2.0514
   * - F_TANK_HZ_HG
     - 2.3677e+09
     - 2.3219e+09
     - 2.3969e+09
     - 2.3987e+09
     - 2.3035e+09
   * - Q_TANK_HG
     - 3.4478
     - 3.1757
     - 3.6107
     - 3.6206
     - 3.2524
   * - A1_OFF
     - 0.056356
     - 0.054372
     - 0.055373
     - 0.054821
     - 0.057325
   * - TAU_HG_S
     - 2.4885e-07
     - 2.8734e-07
     - 2.1332e-07
     - 1.9149e-07
     - 3.3817e-07
   * - TAU_WAKE_S
     - 4.5911e-07
     - 6.4112e-07
     - 3.26e-07
     - 3.8355e-07
     - 5.8802e-07
   * - DELAY_S
     - 4.042e-11
     - 4.251e-11
     - 3.8331e-11
     - 3.914e-11
     - 4.0508e-11
