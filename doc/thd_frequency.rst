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
     - -83.5
     - -77.8
     - -69.9
     - -63.9
     - -57.9
     - -49.9
     - -44.1
   * - slow_cold
     - -79.3
     - -73.4
     - -65.5
     - -59.5
     - -53.5
     - -45.6
     - -40.3
   * - slow_hot
     - -84.8
     - -79.3
     - -71.4
     - -65.4
     - -59.4
     - -51.5
     - -46.7
   * - fast_hot
     - -82.1
     - -77.3
     - -69.8
     - -63.8
     - -57.8
     - -49.8
     - -43.8
