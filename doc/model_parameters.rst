.. Written by tools/results_table.py from make results, the model run; do not edit.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Parameter
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - R_X,int (Ohm)
     - 2229
     - 2693
     - 2104
     - 1632
   * - R_min (Ohm)
     - 4500
     - 5110
     - 5399
     - 4064
   * - Bit weights 0 to 4 (Ohm)
     - 187, 401, 833, 1700, 3434
     - 184, 416, 890, 1844, 3757
     - 209, 461, 971, 1996, 4047
     - 169, 363, 754, 1536, 3102
   * - Y-to-X gain
     - 0.9640
     - 0.9672
     - 0.9595
     - 0.9542
   * - a_p
     - 0.9968
     - 0.9965
     - 0.9986
     - 0.9953
   * - a_n
     - 0.9963
     - 0.9953
     - 0.9971
     - 0.9943
   * - X, Z+ and Z- lags (ns)
     - 6.1, 22.4, 38.1
     - 6.6, 24.4, 41.7
     - 6.3, 24.3, 41.3
     - 5.8, 20.8, 35.1
   * - Z cubic at 8 uA (%)
     - -0.079
     - -0.141
     - -0.300
     - -0.149
   * - X square and cube terms at 8 uA (% of R_Xdig at code 16)
     - 1.86, -0.20
     - 2.60, -0.30
     - 0.98, -0.03
     - 1.44, 0.18
