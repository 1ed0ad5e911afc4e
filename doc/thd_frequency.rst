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
     - -83.3
     - -77.5
     - -69.7
     - -63.7
     - -57.6
     - -49.7
     - -43.9
   * - slow_cold
     - -79.1
     - -73.3
     - -65.4
     - -59.3
     - -53.3
     - -45.4
     - -40.2
   * - slow_hot
     - -84.1
     - -78.7
     - -70.9
     - -64.9
     - -58.9
     - -50.9
     - -46.1
   * - fast_hot
     - -80.4
     - -75.2
     - -67.6
     - -61.6
     - -55.6
     - -47.6
     - -41.6
