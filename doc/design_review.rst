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
       pending: 4.9 % to 6.8 % against 1 % (``make results``, extracted),
       2.10 % at best in three recorded attempts (runs/ccii_attempts.md).
   * - 4
     - The corner depends on damping that no reading measured (-2.3 % at tt,
       -3.9 % with Z gains at +/-2 %).
     - serious
     - Third DC reading rhoBB. The procedure gets only readings and fixed
       constants. Source impedance at least 10 MOhm.
     - Procedure test with a known answer (``tests/test_procedure.py``).
       ``trim_error`` (1.72 % worst, slow_cold at 1.71 V) and
       ``trim_error_mismatch`` (0.40 % to 0.97 % over 8 samples at tt), both
       from the trim bench, whose procedure reads rhoBB on the extracted
       channel.
   * - 5
     - Corner resolution is one step of bank 2 (2.1 %), not of both banks.
     - serious
     - code2 sets the corner, code1 sets Q within 3 %, step about 205 Ohm.
     - Procedure test over a grid of 27 synthetic parts (corner within
       -0.75 % to +0.77 %). The step is measured by the ``trim_bank`` bench.
       ``trim_error`` at 1.71 V, 1.8 V and 1.89 V: 0.38 % to 1.72 % over
       tt, slow_cold and fast_hot. At 1.8 V the simulated corner lies within
       0.46 % of the procedure's own prediction at every corner and sample,
       so the error is the step (the prediction itself is 396.4 kHz to
       403.6 kHz) and the supply (-1.0 % to +0.7 % from 1.8 V to 1.71 V
       and 1.89 V).
   * - 6
     - Code 16 is not the nominal code (377 kHz at tt).
     - serious
     - The nominal code is the one that gives 400 kHz at tt, and the register
       resets to it.
     - ``channel_typical`` at the nominal code, 13, and the register's reset
       test (row ``logic_reset``).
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
       pending at 16.3 % to 25.0 %; met in two of three recorded attempts
       at a cost to ``dynamic_range``, runs/ccii_attempts.md).
   * - 9
     - The timed charge reads the node's leakage as capacitance (C2 2.5 %
       high).
     - serious
     - Pre-charge to vcm through atf, two magnitudes of both signs solve for C
       and the leakage conductance.
     - Procedure test with a leaky node (C1 and C2 within 0.01 %). The
       trim bench fits each node's leakage and offset current from its
       four ramps (``trim_error`` met).
   * - 10
     - A bank 2 reading 5 % high passes every plain check and lands the corner
       4 % high.
     - serious
     - Sum-of-weights check within 0.3 %, charge-sign agreement, half-step
       miss rejects the part.
     - Procedure tests in which this case (one bit 5 % heavy) and missing,
       non-numeric, out-of-range and non-monotonic readings and disagreeing
       charge signs fail, each naming its reading.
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
     - The logic bench's 13- and 15-edge loads (row ``logic_bench``, with the
       planted fault of le after any number of edges), and a 15-edge load in
       the channel that changes nothing (row ``register_channel``).
   * - 13
     - vout idles at vref, which moves with supply, process and temperature
       (about 90 mV from 1.71 V to 1.89 V), and the ADC cannot see vref.
     - serious
     - A follower of vref drives the pin vrefo, the ADC's reference, into
       5 pF. vout is benched against vrefo.
     - ``follower_loop`` bench (row ``follower_phase_margin``) and the
       ``power`` bench's idle vout - vrefo at every corner, where supply and
       temperature both move (row ``output_offset``), and over 8 mismatch
       samples at tt (row ``output_offset_mismatch``).
   * - 14
     - The 0 pF to 5 pF source capacitance moves Q by +/-9 % in R1*C1, and
       bank 1 cannot reach Q = 0.707 at the passive extremes.
     - serious
     - C1 is sized for a 2.5 pF source. Bank 1's range must cover 0 pF to
       5 pF at both passive extremes, the procedure rejects a Q miss of more
       than 3 %, and the trim bench runs at both source values.
     - C1 sizing in the channel, and both banks' reach at 0 pF and 5 pF at
       both passive extremes in runs/bank_reach.md (``make reach``, case
       16). The procedure's test of a part whose Q misses by more than 3 %
       at every code1 (``tests/test_procedure.py``), and the trim bench,
       which trims with 0 pF and 5 pF of source and prints the worse
       (trimmed Q 0.702 to 0.711 at tt, slow_cold and fast_hot).

3. Review of the first cut
==========================

The first cut of the whole channel was read against its netlists and
waveforms, and a second reader read the specification, the limits, the plan
and the netlists by hand estimate. Cases 15 to 25 came from those readings,
and case 26 from the crossings run.
The figures below come from ``signoff run signoff/alembic.toml`` and the
``make`` targets named beside them, on the extracted ccii and trim_bank and
the other cells' schematics, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - Drain headroom at ss and 125 C: M4 kept about 30 mV of V_SD at the
       bottom of the swing with code 31, THD -42.3 dBc, start-up 52.2 us.
     - serious
     - slow_hot is a sign-off corner. The NMOS sensor's lift is a tap at
       4/15 of a vdd divider instead of I x R of poly on the PTAT current. A
       quarter of the buffer's reference filter MIM returns to vdd, so vg
       ends the supply ramp near its final value.
     - ``thd`` at slow_hot: -55.5 dBc at code 31. ``startup``: 35.6 us at
       slow_hot, the worst corner, and 35.4 us at slow_cold (``make
       results``, extracted run).
   * - 16
     - Bank 1 could not reach Q = 0.707 with no source capacitance. Measured
       again on the channel, the floor is set by 5 pF with the passives high
       (Q falls with source capacitance), and the top by 0 pF with them low.
     - serious
     - Five R_min units in the bank; filter_core adds 851 Ohm for bank 2 and
       about 600 Ohm for bank 1, which keeps Q = 0.707 within bank 1's range
       on the drawn conveyor.
     - ``make reach`` (runs/bank_reach.md): bank 2 reaches 413.4 kHz at
       code 0 (ss, passives high, 5 pF) and 371.4 kHz at code 31 (ff,
       passives low, 5 pF); bank 1's Q runs from 0.696 at code 0 (ss,
       passives high, 5 pF) to 0.710 at code 31 (ff, passives low, 0 pF),
       and the best code gives 0.701 to 0.710 at all six points. The
       margins at Q are thin (1.6 % and 0.3 %).
   * - 17
     - Dynamic range 56.2 dB at fast_hot and code 0 after two attempts.
     - serious
     - Third attempt from a ranked ``.noise`` summary in two bands: 10 pF on
       the buffer's cascode tap and twice the vbn decoupling.
     - ``dynamic_range`` stays *pending* at 56.44 dB (``make results``,
       extracted), with the three attempts and the analysis in
       runs/dynamic_range.md. THD holds at every corner (-51.1 dBc worst,
       at slow_cold).
   * - 18
     - The sensors' flipped-follower loops and the buffer's class-AB loop had
       no stability figure.
     - serious
     - ``zstep`` bench: a 20 mV step of Y through 1 kOhm steps the X current
       of conveyor 1 with its bank at codes 0 and 31, X returned through the
       real mid-rail buffer, Z+ and Z- into their node capacitors.
     - Row ``z_overshoot`` of the project's own, at most 12 % (a 55-degree
       loop) at every corner: 5.50 % worst, at slow_cold and code 0. The
       buffer's own loop keeps ``vcm_loop`` (72.7 degrees worst, at
       fast_hot; ``make results``, extracted).
   * - 19
     - Drawn resistors at the kit's fixed widths make no noise in ngspice and
       drift less.
     - serious
     - Bank units at w = 1.77 um, the conveyor's lift and degeneration
       resistors at w = 0.5 um; both extract as the generic res_high_po.
     - LVS of both cells; row ``bank_thermal`` in the trim_bank sign-off:
       the extracted bank's noise is 4kTR of its own resistance (ratio 1.00
       at every corner). The new width's reach and drift are in
       runs/bank_reach.md and runs/drift.md.
   * - 20
     - Drift margin of 1.4 % after the 3 % trim error.
     - minor
     - No repair was allowed to move R_X,int's temperature coefficient or the
       bank's poly share unseen.
     - ``make drift`` (runs/drift.md) on the drawn cells, codes held at
       1.8 V: -0.2 % at -40 C and -2.2 % at 125 C at tt (code 13), -1.2 %
       and -1.8 % at ss with the passives high (code 0), +0.3 % and -2.0 %
       at ff with them low (code 31), against +1.4 % and -5.6 %, +0.7 % and
       -5.4 %, +1.5 % and -5.3 % on the first cut. With the 3 % trim error
       that leaves 4.8 % of the 10 %, although R_X,int's own spread rose
       (``rx_drift``, pending). ``trim_drift`` with the procedure's own
       codes: 2.3 % to 3.2 % over tt, slow_cold and fast_hot and the three
       supplies. At the crossings the worst is 4.3 % (fs at 1.71 V and
       125 C, runs/trim_crossings.md, ``make trim-crossings``).
   * - 21
     - The trim's high-frequency correction is a typical constant.
     - serious
     - The procedure computes the leads' terms from each part's own
       readings (resistor factor from the bits' sum, C1 and C2 from the
       charges); only the conveyors' lag and the TIA's pole pair are constants.
     - Procedure tests over the passive spread. The lags and the TIA's pair
       come from the model bench's fit of the extracted conveyors at tt, and
       their spread at 27 C moves the typical part's predicted corner by
       -0.17 % at ss to +0.12 % at sf against 0.5 % (``make constants``,
       runs/trim_constants.md). ``trim_error`` is met, and the trim at tt
       with the passives high and low is among the crossings (1.15 % and
       0.43 %, runs/trim_crossings.md).
   * - 22
     - The node not being timed has no DC path in tsel 3 and 4.
     - serious
     - Node B held at vcm by a gate in tsel 3, return 1 closed and return 2
       open in tsel 4, each return with its own control.
     - ``test_routing`` over all 16 settings (hold and returns included).
       The ``trim_states`` bench on the extracted channel: C1 read after
       0 ms and 1 ms in tsel 3 differs by 0.06 % to 0.15 % (row
       ``test_hold`` of the project's own, at most 0.25 %), and vout settles
       within 1 mV at most 5.6 us after test falls from each tsel (row
       ``test_exit``, at most the start-up limit of 50 us), at tt,
       slow_cold and fast_hot.
   * - 23
     - Loop devices with different bodies cannot share a well.
     - serious
     - M3 in two halves about M1, each group on its own p-well island in one
       deep n-well; M4 likewise about M2, each group in its own n-well;
       dummies at the ends of each group.
     - LVS of ccii (166 devices). The extraction puts 169.7 fF on xi,
       51.6 fF on y, 11.7 fF on zp and 12.6 fF on zn; the strap between the
       cells keeps its 15 fF in the conveyor wrapper.
   * - 24
     - The model's pole and its planted fault.
     - serious
     - The model's lags are internal nodes with ddt, fitted to the phase of
       the X, Z+ and Z- transfers at 400 kHz with their real loads at codes
       0, 16 and 31.
     - ``model_agreement`` (0.01 % to 1.29 % over the corners and codes in
       the sign-off run), and row ``model_bit4_weight`` of the project's own,
       at which the planted fault of a bank segment one unit short is aimed
       (2.02 healthy, 1.51 with the fault, at tt).
   * - 25
     - A fault in a drawn cell's schematic alone changes only LVS's
       reference; CI time.
     - serious
     - The circuit fault is aimed at test_mux, which stays schematic: the
       second return gate's PMOS takes the NMOS's gate signal. The layout
       fault patches trim_bank's script, and its build step redraws it.
     - ``[[fault]]`` entries: ``return_gate`` fails at slow_cold (5108 Ohm);
       the missing bank via fails LVS. The trim rows leave out slow_hot, and
       the trim bench reads DC as operating points and the charges as short
       transients from the pre-charge: one run, one corner and one supply,
       took 1 min 30 s on one core (67 s of readings, 18 s of corners) on
       the extracted channel at tt. The whole CI, with both drawn cells'
       sign-offs, the register's flow, the model's fit, the trim bench and
       the four faults, took 26 min 0 s and 29 min 53 s on two clean clones
       of the same sources with 8 cores and nothing else running, with the
       thd bench at a 20 ns step (30 min at 10 ns); earlier runs took 20 min
       to 33 min, the longest with other simulations on the machine.
   * - 26
     - ff, 125 C, passives high: M4 leaves saturation at the X swing's foot,
       THD -43.3 dBc at code 31.
     - serious
     - Longer bottom sensor follower; Y branch at 0.925 of a half unit.
     - ``make crossings``: -50.5 dBc at worst.
