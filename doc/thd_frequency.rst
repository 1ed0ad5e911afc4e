.. Written by tools/results_table.py from runs/model_thd.md; do not edit.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 kHz
     - 2 kHz
     - 5 kHz
     - 10 kHz
     - 20 kHz
     - 50 kHz
     - 100 kHz
   * - tt
     - -83.2
     - -77.5
     - -69.6
     - -63.6
     - -57.6
     - -49.6
     - -43.8
   * - slow_cold
     - -78.5
     - -72.6
     - -64.7
     - -58.7
     - -52.6
     - -44.7
     - -39.5
   * - slow_hot
     - -85.8
     - -80.6
     - -72.9
     - -67.0
     - -60.9
     - -53.0
     - -47.9
   * - fast_hot
     - -83.9
     - -80.5
     - -73.7
     - -67.9
     - -61.9
     - -53.9
     - -47.8
