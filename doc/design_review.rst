==============================
alembic-filter design review
==============================

1. Scope
========

The architecture was reviewed before design work by readers who had no part in
it and who were given only the requirements and the plan. They worked concrete
cases through it by hand and reported only faults they could show. A second
reading of the plan added cases 13 and 14. The plan was changed to each fix
below, and no limit was eased.

2. Findings
===========

The table below lists each case, its severity, the fix and what covers it.
Rows marked *pending* are covered by parts that are not built yet, and stand
in the pending list of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Z outputs wired with the wrong sign give a right-half-plane pole pair
       at 400 kHz, so the channel oscillates.
     - fatal
     - Conveyor 1's Z- on node A and Z+ on node B. Conveyor 2's Z- on node A
       and Z+ into the TIA.
     - ``channel`` bench (corner, no peaking) and ``startup`` bench at every
       corner.
   * - 2
     - PMOS bypass switches stay off at slow_cold, so a trimmed part gains
       kOhms when cold.
     - fatal
     - Transmission gates with both bodies on the bank node, at most 150 Ohm
       at slow_cold, switched segments at the vcm end.
     - ``trim_bank`` bench: each gate over +/-126 mV at slow_cold, R(0),
       R(31) and monotonic codes at every corner (rows ``bank_gate``,
       ``bank_monotonic``).
   * - 3
     - Loop headroom at slow_cold ignores the X branch and body effect, and
       vcm at half the supply puts the Y sink in triode at code 31.
     - serious
     - Bodies of M1 to M4 on their sources, low-voltage mirror inputs for M3
       and M4, vcm from a replica of the Y window's centre.
     - ``thd`` row at slow_cold and code 31 (met). The ``ccii`` bench's
       Y-to-X tracking at +/-126 mV with code 31 (row ``ccii_tracking``) is
       pending: 5.6 % to 13.4 % against 1 %.
   * - 4
     - The corner depends on damping that no reading measured (-2.3 % at tt,
       -3.9 % with Z gains at +/-2 %).
     - serious
     - Third DC reading rhoBB. The procedure gets only readings and fixed
       constants. Source impedance at least 10 MOhm.
     - *pending*: ``trim_error``, ``trim_error_mismatch`` and a procedure
       test with a known answer.
   * - 5
     - Corner resolution is one step of bank 2 (2.1 %), not of both banks.
     - serious
     - code2 sets the corner, code1 sets Q within 3 %, step about 205 Ohm.
     - *pending*: ``trim_error`` at three supplies and a procedure test over a
       grid of synthetic parts. The step is measured now by the
       ``trim_bank`` bench.
   * - 6
     - Code 16 is not the nominal code (377 kHz at tt).
     - serious
     - The nominal code is the one that gives 400 kHz at tt, and the register
       resets to it.
     - ``channel_typical`` at the nominal code, 13. The register's reset
       check is *pending*.
   * - 7
     - A mid-rail buffer at 100 Ohm to 300 Ohm moves the corner by +3.1 % and
       its noise reaches the output unshaped.
     - serious
     - At most 30 Ohm to 1 MHz and 12 nV/rtHz within 50 uA. The TIA takes
       vref, so the buffer carries only the X returns.
     - ``vcm_loop`` bench: output impedance at 100 kHz and 1 MHz (rows
       ``vcm_impedance_100k`` and ``vcm_impedance_1meg``, pending);
       ``dynamic_range`` at code 0 and fast_hot (pending).
   * - 8
     - R_X,int of 1.2 kOhm needs 77 uA to 115 uA per conveyor.
     - serious
     - R_X,int about 2 kOhm on the PTAT bias with M3 and M4 in weak
       inversion, 70 uA per conveyor.
     - ``ccii`` bench: R_X,int at -40 C, 27 C and 125 C (row ``rx_drift``,
       pending at 17.7 % to 25.4 %).
   * - 9
     - The timed charge reads the node's leakage as capacitance (C2 2.5 %
       high).
     - serious
     - Pre-charge to vcm through atf, two magnitudes of both signs solve for C
       and the leakage conductance.
     - *pending*: ``trim_error`` and a procedure test with a leaky node.
   * - 10
     - A bank 2 reading 5 % high passes every plain check and lands the corner
       4 % high.
     - serious
     - Sum-of-weights check within 0.3 %, charge-sign agreement, half-step
       miss rejects the part.
     - *pending*: procedure tests in which this case and missing,
       non-numeric and out-of-range readings must fail.
   * - 11
     - The noise budget left out flicker, buffer shaping and the hot corner.
     - minor
     - Budget at code 0 and 125 C with flicker, long-channel Z mirrors, target
       60 dB.
     - ``dynamic_range`` at codes 0, 16 and 31 at every corner (pending at
       fast_hot, code 0).
   * - 12
     - A slipped clock edge enters test mode while running.
     - minor
     - le takes effect only after exactly 14 edges.
     - *pending*: the logic bench's 13- and 15-edge loads.
   * - 13
     - vout idles at vref, which moves with supply, process and temperature
       (about 90 mV from 1.71 V to 1.89 V), and the ADC cannot see vref.
     - serious
     - A follower of vref drives the pin vrefo, the ADC's reference, into
       5 pF. vout is benched against vrefo.
     - ``follower_loop`` bench (row ``follower_phase_margin``) and the
       ``power`` bench's idle vout - vrefo at every corner, where supply and
       temperature both move (row ``output_offset``, pending at 27.5 mV
       against 20 mV at slow_hot; ``output_offset_mismatch``, pending at
       39.9 mV over 8 samples).
   * - 14
     - The 0 pF to 5 pF source capacitance moves Q by +/-9 % in R1*C1, and
       bank 1 cannot reach Q = 0.707 at the passive extremes.
     - serious
     - C1 is sized for a 2.5 pF source. Bank 1's range must cover 0 pF to
       5 pF at both passive extremes, the procedure rejects a Q miss of more
       than 3 %, and the trim bench runs at both source values.
     - C1 sizing in the channel, and both banks' reach at 0 pF and 5 pF at
       both passive extremes in runs/bank_reach.md (``make reach``, case
       16). The Q check and the trim bench at 0 pF and 5 pF are *pending*
       (``q_reject``).
