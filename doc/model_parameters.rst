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
     - 2123
     - 2532
     - 2010
     - 1594
   * - R_min (Ohm)
     - 4500
     - 5109
     - 5399
     - 4063
   * - Bit weights 0 to 4 (Ohm)
     - 187, 401, 834, 1700, 3434
     - 184, 416, 890, 1844, 3757
     - 209, 461, 971, 1996, 4048
     - 169, 363, 754, 1537, 3103
   * - Y-to-X gain
     - 0.9626
     - 0.9665
     - 0.9571
     - 0.9426
   * - a_p
     - 0.9963
     - 0.9961
     - 0.9936
     - 0.9918
   * - a_n
     - 0.9957
     - 0.9948
     - 0.9913
     - 0.9906
   * - X, Z+ and Z- lags (ns)
     - 5.5, 21.8, 37.2
     - 6.1, 23.6, 40.4
     - 5.6, 23.4, 40.4
     - 5.3, 20.1, 34.6
   * - Z cubic at 8 uA (%)
     - -0.091
     - -0.151
     - -0.541
     - -0.133
   * - X square and cube terms at 8 uA (% of R_Xdig at code 16)
     - 1.87, -0.14
     - 2.45, -0.20
     - 1.13, 0.08
     - 2.81, 0.95
