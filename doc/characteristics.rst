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
     - 395.1
     - 395.1
     - 395.1
     - 388 to 412 at tt
     - ``channel``, make results, schematic run
   * - -3 dB corner at the nominal code 13 (kHz)
     - extracted
     - 396.5
     - 396.5
     - 396.5
     - 388 to 412 at tt
     - ``channel``, make results, extracted run
   * - -3 dB corner at the nominal code 13 (kHz)
     - model
     - 396.2
     - 396.2
     - 396.2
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
     - -59.7
     - -56.3
     - -50.1
     - -46
     - ``thd``, make results, schematic run
   * - THD, worst of codes 0, 16, 31 (dBc)
     - extracted
     - -59.7
     - -56.2
     - -50.1
     - -46
     - ``thd``, make results, extracted run
   * - THD, worst of codes 0, 16, 31 (dBc)
     - model
     - -58.7
     - -57.4
     - -52.7
     - -46
     - ``model`` at code 13 and make model-thd
   * - Dynamic range, worst of codes 0, 16, 31 (dB)
     - schematic
     - 56.46
     - 58.61
     - 62.67
     - 57
     - ``noise``, make results, schematic run
   * - Dynamic range, worst of codes 0, 16, 31 (dB)
     - extracted
     - 56.42
     - 58.58
     - 62.67
     - 57
     - ``noise``, make results, extracted run
   * - Supply current spread over 32 codes (%)
     - schematic
     - 0.025
     - 0.028
     - 0.040
     - 1
     - ``supply``, make results, schematic run
   * - Supply current spread over 32 codes (%)
     - extracted
     - 0.025
     - 0.028
     - 0.040
     - 1
     - ``supply``, make results, extracted run
   * - TIA phase margin (deg)
     - schematic
     - 62.8
     - 85.8
     - 93.5
     - 55
     - ``tia_loop``, make results, schematic run
   * - TIA phase margin (deg)
     - extracted
     - 62.9
     - 85.8
     - 93.5
     - 55
     - ``tia_loop``, make results, extracted run
   * - Mid-rail buffer phase margin (deg)
     - schematic
     - 75.2
     - 80.5
     - 85.7
     - 55
     - ``vcm_loop``, make results, schematic run
   * - Mid-rail buffer phase margin (deg)
     - extracted
     - 73.8
     - 79.0
     - 84.2
     - 55
     - ``vcm_loop``, make results, extracted run
   * - Reference follower phase margin (deg)
     - schematic
     - 67.2
     - 81.5
     - 85.9
     - 55
     - ``follower_loop``, make results, schematic run
   * - Reference follower phase margin (deg)
     - extracted
     - 67.2
     - 81.5
     - 85.9
     - 55
     - ``follower_loop``, make results, extracted run
   * - Start-up from a 10 us ramp to within 1 mV (us)
     - schematic
     - 21.9
     - 21.9
     - 36.1
     - 50
     - ``startup``, make results, schematic run
   * - Start-up from a 10 us ramp to within 1 mV (us)
     - extracted
     - 21.9
     - 21.9
     - 36.1
     - 50
     - ``startup``, make results, extracted run
   * - Power (mW)
     - schematic
     - 0.710
     - 0.710
     - 0.710
     - 0.8 at tt
     - ``power``, make results, schematic run
   * - Power (mW)
     - extracted
     - 0.710
     - 0.710
     - 0.710
     - 0.8 at tt
     - ``power``, make results, extracted run
   * - Idle vout - vrefo (mV)
     - schematic
     - 1.4
     - 1.4
     - 8.1
     - 20 (own row)
     - ``power``, make results, schematic run
   * - Idle vout - vrefo (mV)
     - extracted
     - 1.4
     - 1.4
     - 8.1
     - 20 (own row)
     - ``power``, make results, extracted run
   * - Z+ gain I_Z+ / I_X
     - schematic
     - 0.9907
     - 0.9952
     - 0.9952
     - 0.98 to 1.02 (own row)
     - ``ccii``, make results, schematic run
   * - Z+ gain I_Z+ / I_X
     - extracted
     - 0.9907
     - 0.9952
     - 0.9952
     - 0.98 to 1.02 (own row)
     - ``ccii``, make results, extracted run
   * - Z+ gain I_Z+ / I_X
     - model
     - 0.9922
     - 0.9963
     - 0.9963
     - 0.98 to 1.02 (own row)
     - ``model`` at code 13 and make model-thd
   * - Z- gain -I_Z- / I_X
     - schematic
     - 0.9860
     - 0.9943
     - 0.9943
     - 0.98 to 1.02 (own row)
     - ``ccii``, make results, schematic run
   * - Z- gain -I_Z- / I_X
     - extracted
     - 0.9860
     - 0.9943
     - 0.9943
     - 0.98 to 1.02 (own row)
     - ``ccii``, make results, extracted run
   * - Z- gain -I_Z- / I_X
     - model
     - 0.9911
     - 0.9957
     - 0.9957
     - 0.98 to 1.02 (own row)
     - ``model`` at code 13 and make model-thd
   * - Z overshoot for an X current step, codes 0 and 31 (%)
     - schematic
     - 0.01
     - 2.33
     - 4.06
     - 12 (own row)
     - ``zstep``, make results, schematic run
   * - Z overshoot for an X current step, codes 0 and 31 (%)
     - extracted
     - 0.01
     - 3.26
     - 4.86
     - 12 (own row)
     - ``zstep``, make results, extracted run
   * - Y-to-X gain error, code 31 (%)
     - schematic
     - 5.5
     - 5.6
     - 13.6
     - 1 (own row)
     - ``ccii``, make results, schematic run
   * - Y-to-X gain error, code 31 (%)
     - extracted
     - 5.5
     - 5.6
     - 13.6
     - 1 (own row)
     - ``ccii``, make results, extracted run
   * - R_X,int spread from -40 C to 125 C (%)
     - schematic
     - 15.6
     - 16.6
     - 24.0
     - 5 (own row)
     - ``ccii``, make results, schematic run
   * - R_X,int spread from -40 C to 125 C (%)
     - extracted
     - 15.6
     - 16.6
     - 24.0
     - 5 (own row)
     - ``ccii``, make results, extracted run
