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
     - 2111
     - 2524
     - 2003
     - 1581
   * - R_min (Ohm)
     - 4503
     - 5122
     - 5405
     - 4065
   * - Bit weights 0 to 4 (Ohm)
     - 186, 401, 833, 1699, 3433
     - 182, 413, 887, 1841, 3753
     - 208, 460, 970, 1995, 4046
     - 169, 363, 753, 1536, 3103
   * - Y-to-X gain
     - 0.9630
     - 0.9666
     - 0.9574
     - 0.9472
   * - a_p
     - 0.9962
     - 0.9961
     - 0.9935
     - 0.9914
   * - a_n
     - 0.9956
     - 0.9947
     - 0.9912
     - 0.9903
   * - X, Z+ and Z- lags (ns)
     - 5.5, 21.8, 37.1
     - 6.1, 23.5, 40.3
     - 5.6, 23.5, 40.4
     - 5.2, 20.1, 34.5
   * - Z cubic at 8 uA (%)
     - -0.092
     - -0.150
     - -0.568
     - -0.171
   * - X square and cube terms at 8 uA (% of R_Xdig at code 16)
     - 1.81, -0.14
     - 2.40, -0.21
     - 1.03, 0.07
     - 2.18, 0.61
