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
     - 2135
     - 2539
     - 2019
     - 1608
   * - R_min (Ohm)
     - 4496
     - 5097
     - 5393
     - 4061
   * - Bit weights 0 to 4 (Ohm)
     - 187, 402, 835, 1701, 3436
     - 186, 418, 893, 1848, 3760
     - 210, 462, 973, 1998, 4049
     - 170, 364, 754, 1537, 3104
   * - Y-to-X gain
     - 0.9621
     - 0.9664
     - 0.9565
     - 0.9359
   * - a_p
     - 0.9963
     - 0.9961
     - 0.9937
     - 0.9922
   * - a_n
     - 0.9957
     - 0.9948
     - 0.9915
     - 0.9911
   * - X, Z+ and Z- lags (ns)
     - 5.6, 21.9, 37.3
     - 6.1, 23.6, 40.4
     - 5.6, 23.4, 40.4
     - 5.5, 20.1, 34.7
   * - Z cubic at 8 uA (%)
     - -0.090
     - -0.149
     - -0.512
     - -0.095
   * - X square and cube terms at 8 uA (% of R_Xdig at code 16)
     - 1.93, -0.13
     - 2.52, -0.24
     - 1.24, 0.11
     - 3.84, 1.50
