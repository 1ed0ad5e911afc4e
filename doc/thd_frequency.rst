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
     - -83.0
     - -77.3
     - -69.4
     - -63.4
     - -57.4
     - -49.4
     - -43.6
   * - slow_cold
     - -78.9
     - -73.0
     - -65.1
     - -59.1
     - -53.1
     - -45.2
     - -39.9
   * - slow_hot
     - -83.4
     - -78.1
     - -70.3
     - -64.3
     - -58.3
     - -50.4
     - -45.5
   * - fast_hot
     - -78.1
     - -72.6
     - -64.8
     - -58.8
     - -52.8
     - -44.8
     - -38.9
