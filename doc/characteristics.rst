.. Written by tools/results_table.py from make results; do not edit.

.. list-table::
   :header-rows: 1
   :widths: 34 10 8 8 8 14 18

   * - Parameter
     - View
     - Min
     - Typ (tt)
     - Max
     - Limit
     - Run
   * - -3 dB corner at the nominal code 13 (kHz)
     - schematic
     - 395.7
     - 395.7
     - 395.7
     - 388 to 412 at tt
     - ``channel``, make results, schematic run
   * - -3 dB corner at the nominal code 13 (kHz)
     - extracted
     - 397.1
     - 397.1
     - 397.1
     - 388 to 412 at tt
     - ``channel``, make results, extracted run
   * - -3 dB corner at the nominal code 13 (kHz)
     - model
     - 396.7
     - 396.7
     - 396.7
     - 388 to 412 at tt
     - ``model`` at code 13 and make model-thd
   * - Transimpedance, 8 uA peak at 20 kHz (kOhm)
     - schematic
     - 45.6
     - 49.9
     - 59.8
     - 40 to 60
     - ``channel``, make results, schematic run
   * - Transimpedance, 8 uA peak at 20 kHz (kOhm)
     - extracted
     - 45.6
     - 49.9
     - 59.8
     - 40 to 60
     - ``channel``, make results, extracted run
   * - THD, worst of codes 0, 16, 31 (dBc)
     - schematic
     - -60.4
     - -56.6
     - -51.6
     - -46
     - ``thd``, make results, schematic run
   * - THD, worst of codes 0, 16, 31 (dBc)
     - extracted
     - -60.3
     - -56.6
     - -51.6
     - -46
     - ``thd``, make results, extracted run
   * - THD, worst of codes 0, 16, 31 (dBc)
     - model
     - -59.3
     - -57.6
     - -53.3
     - -46
     - ``model`` at code 13 and make model-thd
   * - Dynamic range, worst of codes 0, 16, 31 (dB)
     - schematic
     - 56.50
     - 58.63
     - 62.68
     - 57
     - ``noise``, make results, schematic run
   * - Dynamic range, worst of codes 0, 16, 31 (dB)
     - extracted
     - 56.46
     - 58.60
     - 62.68
     - 57
     - ``noise``, make results, extracted run
   * - Supply current spread over 32 codes (%)
     - schematic
     - 0.023
     - 0.027
     - 0.034
     - 1
     - ``supply``, make results, schematic run
   * - Supply current spread over 32 codes (%)
     - extracted
     - 0.023
     - 0.027
     - 0.034
     - 1
     - ``supply``, make results, extracted run
   * - TIA phase margin (deg)
     - schematic
     - 62.7
     - 85.7
     - 93.4
     - 55
     - ``tia_loop``, make results, schematic run
   * - TIA phase margin (deg)
     - extracted
     - 62.7
     - 85.8
     - 93.4
     - 55
     - ``tia_loop``, make results, extracted run
   * - Mid-rail buffer phase margin (deg)
     - schematic
     - 74.5
     - 80.2
     - 85.6
     - 55
     - ``vcm_loop``, make results, schematic run
   * - Mid-rail buffer phase margin (deg)
     - extracted
     - 73.0
     - 78.7
     - 84.1
     - 55
     - ``vcm_loop``, make results, extracted run
   * - Reference follower phase margin (deg)
     - schematic
     - 67.2
     - 81.5
     - 85.8
     - 55
     - ``follower_loop``, make results, schematic run
   * - Reference follower phase margin (deg)
     - extracted
     - 67.2
     - 81.5
     - 85.8
     - 55
     - ``follower_loop``, make results, extracted run
   * - Start-up from a 10 us ramp to within 1 mV (us)
     - schematic
     - 26.4
     - 26.4
     - 35.7
     - 50
     - ``startup``, make results, schematic run
   * - Start-up from a 10 us ramp to within 1 mV (us)
     - extracted
     - 26.3
     - 26.3
     - 35.7
     - 50
     - ``startup``, make results, extracted run
   * - Power (mW)
     - schematic
     - 0.712
     - 0.712
     - 0.712
     - 0.8 at tt
     - ``power``, make results, schematic run
   * - Power (mW)
     - extracted
     - 0.712
     - 0.712
     - 0.712
     - 0.8 at tt
     - ``power``, make results, extracted run
   * - Idle vout - vrefo (mV)
     - schematic
     - 1.8
     - 1.8
     - 8.4
     - 20 (own row)
     - ``power``, make results, schematic run
   * - Idle vout - vrefo (mV)
     - extracted
     - 1.8
     - 1.8
     - 8.4
     - 20 (own row)
     - ``power``, make results, extracted run
   * - Z+ gain I_Z+ / I_X
     - schematic
     - 0.9903
     - 0.9951
     - 0.9951
     - 0.98 to 1.02 (own row)
     - ``ccii``, make results, schematic run
   * - Z+ gain I_Z+ / I_X
     - extracted
     - 0.9903
     - 0.9951
     - 0.9951
     - 0.98 to 1.02 (own row)
     - ``ccii``, make results, extracted run
   * - Z+ gain I_Z+ / I_X
     - model
     - 0.9918
     - 0.9963
     - 0.9963
     - 0.98 to 1.02 (own row)
     - ``model`` at code 13 and make model-thd
   * - Z- gain -I_Z- / I_X
     - schematic
     - 0.9853
     - 0.9942
     - 0.9942
     - 0.98 to 1.02 (own row)
     - ``ccii``, make results, schematic run
   * - Z- gain -I_Z- / I_X
     - extracted
     - 0.9853
     - 0.9942
     - 0.9942
     - 0.98 to 1.02 (own row)
     - ``ccii``, make results, extracted run
   * - Z- gain -I_Z- / I_X
     - model
     - 0.9906
     - 0.9957
     - 0.9957
     - 0.98 to 1.02 (own row)
     - ``model`` at code 13 and make model-thd
   * - Z overshoot for an X current step, codes 0 and 31 (%)
     - schematic
     - 0.01
     - 2.35
     - 4.07
     - 12 (own row)
     - ``zstep``, make results, schematic run
   * - Z overshoot for an X current step, codes 0 and 31 (%)
     - extracted
     - 0.01
     - 3.28
     - 4.86
     - 12 (own row)
     - ``zstep``, make results, extracted run
   * - Y-to-X gain error, code 31 (%)
     - schematic
     - 5.4
     - 5.5
     - 11.0
     - 1 (own row)
     - ``ccii``, make results, schematic run
   * - Y-to-X gain error, code 31 (%)
     - extracted
     - 5.4
     - 5.5
     - 11.0
     - 1 (own row)
     - ``ccii``, make results, extracted run
   * - R_X,int spread from -40 C to 125 C (%)
     - schematic
     - 15.5
     - 16.5
     - 23.8
     - 5 (own row)
     - ``ccii``, make results, schematic run
   * - R_X,int spread from -40 C to 125 C (%)
     - extracted
     - 15.5
     - 16.5
     - 23.8
     - 5 (own row)
     - ``ccii``, make results, extracted run
