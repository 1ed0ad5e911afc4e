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
     - 394.3
     - 394.3
     - 394.3
     - 388 to 412 at tt
     - ``channel``, make results, schematic run
   * - -3 dB corner at the nominal code 13 (kHz)
     - extracted
     - 395.8
     - 395.8
     - 395.8
     - 388 to 412 at tt
     - ``channel``, make results, extracted run
   * - -3 dB corner at the nominal code 13 (kHz)
     - model
     - 395.1
     - 395.1
     - 395.1
     - 388 to 412 at tt
     - ``model`` at code 13 and make model-thd
   * - Transimpedance, 8 uA peak at 20 kHz (kOhm)
     - schematic
     - 45.6
     - 49.9
     - 59.7
     - 40 to 60
     - ``channel``, make results, schematic run
   * - Transimpedance, 8 uA peak at 20 kHz (kOhm)
     - extracted
     - 45.6
     - 49.9
     - 59.7
     - 40 to 60
     - ``channel``, make results, extracted run
   * - THD, worst of codes 0, 16, 31 (dBc)
     - schematic
     - -63.8
     - -56.6
     - -51.2
     - -46
     - ``thd``, make results, schematic run
   * - THD, worst of codes 0, 16, 31 (dBc)
     - extracted
     - -63.8
     - -56.6
     - -51.1
     - -46
     - ``thd``, make results, extracted run
   * - THD, worst of codes 0, 16, 31 (dBc)
     - model
     - -62.0
     - -57.6
     - -52.6
     - -46
     - ``model`` at code 13 and make model-thd
   * - Dynamic range, worst of codes 0, 16, 31 (dB)
     - schematic
     - 56.48
     - 58.69
     - 62.80
     - 57
     - ``noise``, make results, schematic run
   * - Dynamic range, worst of codes 0, 16, 31 (dB)
     - extracted
     - 56.44
     - 58.65
     - 62.79
     - 57
     - ``noise``, make results, extracted run
   * - Supply current spread over 32 codes (%)
     - schematic
     - 0.024
     - 0.026
     - 0.031
     - 1
     - ``supply``, make results, schematic run
   * - Supply current spread over 32 codes (%)
     - extracted
     - 0.024
     - 0.026
     - 0.031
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
     - 62.8
     - 85.7
     - 93.5
     - 55
     - ``tia_loop``, make results, extracted run
   * - Mid-rail buffer phase margin (deg)
     - schematic
     - 74.1
     - 79.6
     - 85.3
     - 55
     - ``vcm_loop``, make results, schematic run
   * - Mid-rail buffer phase margin (deg)
     - extracted
     - 72.7
     - 78.2
     - 83.6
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
     - 26.3
     - 26.3
     - 35.7
     - 50
     - ``startup``, make results, schematic run
   * - Start-up from a 10 us ramp to within 1 mV (us)
     - extracted
     - 26.3
     - 26.3
     - 35.6
     - 50
     - ``startup``, make results, extracted run
   * - Power (mW)
     - schematic
     - 0.702
     - 0.702
     - 0.702
     - 0.8 at tt
     - ``power``, make results, schematic run
   * - Power (mW)
     - extracted
     - 0.702
     - 0.702
     - 0.702
     - 0.8 at tt
     - ``power``, make results, extracted run
   * - Idle vout - vrefo (mV)
     - schematic
     - 1.0
     - 1.0
     - 5.1
     - 20 (own row)
     - ``power``, make results, schematic run
   * - Idle vout - vrefo (mV)
     - extracted
     - 1.0
     - 1.0
     - 5.1
     - 20 (own row)
     - ``power``, make results, extracted run
   * - Z+ gain I_Z+ / I_X
     - schematic
     - 0.9937
     - 0.9959
     - 0.9972
     - 0.98 to 1.02 (own row)
     - ``ccii``, make results, schematic run
   * - Z+ gain I_Z+ / I_X
     - extracted
     - 0.9937
     - 0.9959
     - 0.9972
     - 0.98 to 1.02 (own row)
     - ``ccii``, make results, extracted run
   * - Z+ gain I_Z+ / I_X
     - model
     - 0.9953
     - 0.9968
     - 0.9986
     - 0.98 to 1.02 (own row)
     - ``model`` at code 13 and make model-thd
   * - Z- gain -I_Z- / I_X
     - schematic
     - 0.9918
     - 0.9950
     - 0.9950
     - 0.98 to 1.02 (own row)
     - ``ccii``, make results, schematic run
   * - Z- gain -I_Z- / I_X
     - extracted
     - 0.9918
     - 0.9950
     - 0.9950
     - 0.98 to 1.02 (own row)
     - ``ccii``, make results, extracted run
   * - Z- gain -I_Z- / I_X
     - model
     - 0.9943
     - 0.9963
     - 0.9971
     - 0.98 to 1.02 (own row)
     - ``model`` at code 13 and make model-thd
   * - Z overshoot for an X current step, codes 0 and 31 (%)
     - schematic
     - 0.01
     - 2.69
     - 4.46
     - 12 (own row)
     - ``zstep``, make results, schematic run
   * - Z overshoot for an X current step, codes 0 and 31 (%)
     - extracted
     - 0.01
     - 3.89
     - 5.50
     - 12 (own row)
     - ``zstep``, make results, extracted run
   * - Y-to-X gain error, code 31 (%)
     - schematic
     - 4.9
     - 5.2
     - 6.8
     - 1 (own row)
     - ``ccii``, make results, schematic run
   * - Y-to-X gain error, code 31 (%)
     - extracted
     - 4.9
     - 5.2
     - 6.8
     - 1 (own row)
     - ``ccii``, make results, extracted run
   * - R_X,int spread from -40 C to 125 C (%)
     - schematic
     - 16.3
     - 17.3
     - 25.0
     - 5 (own row)
     - ``ccii``, make results, schematic run
   * - R_X,int spread from -40 C to 125 C (%)
     - extracted
     - 16.3
     - 17.3
     - 25.0
     - 5 (own row)
     - ``ccii``, make results, extracted run
