.. Written by tools/results_table.py from make results, the extracted run; do not edit.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 18

   * - Parameter
     - Min
     - Typ (tt)
     - Max
     - Limit
   * - -3 dB corner at the nominal code 13 (kHz)
     - 395.5
     - 395.5
     - 395.5
     - 388 to 412 at tt
   * - Transimpedance, 8 uA peak at 20 kHz (kOhm)
     - 45.6
     - 49.9
     - 59.7
     - 40 to 60
   * - THD, worst of codes 0, 16, 31 (dBc)
     - -59.3
     - -55.7
     - -50.7
     - -46
   * - Dynamic range, worst of codes 0, 16, 31 (dB)
     - 56.36
     - 58.53
     - 62.65
     - 57
   * - Supply current spread over 32 codes (%)
     - 0.035
     - 0.038
     - 0.051
     - 1
   * - TIA phase margin (deg)
     - 63.3
     - 85.6
     - 93.6
     - 55
   * - Mid-rail buffer phase margin (deg)
     - 82.2
     - 87.3
     - 92.2
     - 55
   * - Reference follower phase margin (deg)
     - 67.2
     - 81.5
     - 85.9
     - 55
   * - Start-up from a 10 us ramp to within 1 mV (us)
     - 21.9
     - 21.9
     - 36.0
     - 50
   * - Power (mW)
     - 0.701
     - 0.701
     - 0.701
     - 0.8 at tt
   * - Idle vout - vrefo (mV)
     - 17.2
     - 20.8
     - 27.5
     - 20 (own row)
   * - Z+ gain I_Z+ / I_X
     - 0.9922
     - 0.9955
     - 0.9955
     - 0.98 to 1.02 (own row)
   * - Z- gain -I_Z- / I_X
     - 0.9885
     - 0.9947
     - 0.9947
     - 0.98 to 1.02 (own row)
   * - Z overshoot for an X current step, codes 0 and 31 (%)
     - 0.01
     - 2.70
     - 4.24
     - 12 (own row)
   * - Y-to-X gain error, code 31 (%)
     - 5.6
     - 5.6
     - 13.4
     - 1 (own row)
   * - R_X,int spread from -40 C to 125 C (%)
     - 17.7
     - 18.6
     - 25.4
     - 5 (own row)
