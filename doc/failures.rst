==========================
alembic-filter failure log
==========================

Each entry is a design failure met while building the channel, with its cause
and its fix. Open entries say so.

1. Conveyor
===========

1.1 Level-shift mirror inputs in triode
   A pfet_01v8_lvt level shifter in front of the X-branch mirror inputs has a
   V_SG that spreads from 0.25 V to 0.67 V over the corners. The lower input
   fell to 0.09 V at tt and 0.03 V at slow_cold, so the Z quiescent imbalance
   reached 6 uA at tt and 22 uA at slow_cold. Fixed with a flipped-voltage
   follower current sensor on each side, whose follower copies the cascode
   unit, so the M3 and M4 drains sit 0.25 V from their rails at every corner
   and the imbalance dropped to about 0.5 uA.

1.2 Bypass gates too small
   With two NMOS and four PMOS fingers the worst bypass gate was 150 Ohm at
   tt. Doubling the fingers gave 75 Ohm at tt and 109 Ohm at slow_cold.

1.3 Bank span too short
   R_min of 5.75 units gave 13.78 kOhm at code 31. Six series units of
   l = 2.56 um give 13.96 kOhm at code 31 and 7.51 kOhm at code 0.

1.4 Y-to-X tracking error (open)
   The Y-to-X gain error is 4.8 % to 9.2 % against 1 % (``ccii`` bench,
   code 31, at the buffer's vcm). M3 and M4 at L = 0.5
   see their V_DS move with the X voltage while the M1 and M2 diodes do not,
   so drain-induced barrier lowering separates them. The bare loop gives 0.973
   at L = 0.5, 0.985 at L = 1 and 0.991 at L = 2. The error scales R_X,int
   and is read by the trim's DC readings. Three recorded attempts (M2 and
   M4 at L = 2, a flat share of the Y current, then a class-AB balance feed
   with a lower bottom sensor) brought it to 2.10 % at worst, at a cost of
   0.94 dB of dynamic range and a channel corner out of its row, and were
   not kept (runs/ccii_attempts.md). It is 5.2 % at tt and 6.8 % at
   fast_hot (``make results``, with the bottom sensor of 1.13).

1.5 R_X,int drift (open)
   R_X,int moves 11 % to 18 % from -40 C to 125 C against 5 % (``ccii``
   bench). The translinear loop's quiescent current rises faster than the
   PTAT bias (8.8 uA, 11.9 uA and 16.7 uA at -40 C, 27 C and 125 C in the
   first cut). The fall partly offsets the rise of res_high_po in the path.
   It is 17.3 % at tt and 25.0 % at fast_hot (``make results``, after
   1.13). A flat, vdd-referenced share of the Y current on top of M2 and M4
   at L = 2 met the row at every corner (3.34 % at worst) but cost 0.45 dB
   of dynamic range, which is already short, so it was not kept
   (runs/ccii_attempts.md).

1.6 Noise of the first conveyor
   The first whole channel gave 46.4 dB of dynamic range at tt against 57 dB.
   The Z- turnarounds were quarter copies mirrored up four times, so their
   flicker reached the output four times over, and the NMOS mirror fingers
   were small (W = 4, L = 2). Fixed with full-size turnarounds, long NMOS
   mirror fingers (W = 3, L = 12) at low gm/I, and unit devices three times
   longer and wider. The NMOS mirrors then need about 0.4 V of V_DS, which a
   local cascode bias lifted by I x R above vbnc gives them. The channel
   reached 55.5 dB at tt (``noise`` bench, code 0).

1.7 Y window too narrow at slow_cold
   With 10 uA in M1 and M2 the Y window at slow_cold was about 0.21 V wide
   against the 0.25 V that code 31 swings, and THD at slow_cold and code 31
   was -41 dBc. The Y branch then ran 2.5 uA through the same fingers (2.3
   uA since 1.13), and M3 and M4 have four times the fingers, so the X
   branch keeps four times the Y current and R_X,int stays near 2 kOhm
   while V_GS1 + V_SG2 drops by about 80 mV.

1.8 vcm above the window's centre
   With the lower V_GS the THD at slow_cold and code 31 was still -43 dBc.
   The Y branch's PMOS source ran out of V_SD at the top of the swing while
   its NMOS sink kept 0.2 V to spare, because the replica's centre leaves out
   the two sources' saturation voltages. Moving the replica's tap two units
   (about 80 mV at slow_cold) lower gave -51.8 dBc.

1.9 Excess phase raised Q
   The larger Y-to-X and mirror capacitances lag each integrator by about 2
   degrees at 400 kHz. The corner at code 12 rose to 442 kHz with 0.16 dB of
   peaking. A phase-lead resistor in series with each capacitor (1.2 kOhm with
   C1, 600 Ohm with C2) brought it back to 400 kHz and 0.02 dB. After the NMOS
   mirror fingers were degenerated the same resistors left the corner at
   387 kHz, and 700 Ohm and 450 Ohm bring it to 399.6 kHz.

1.10 Degenerated PMOS mirror fingers distort
   A res_high_po under each PMOS mirror finger cut the noise further, but the
   class-AB peak current times the resistor used up the fingers' V_SD at
   slow_cold, and THD at code 31 fell to -34 dBc to -46.5 dBc. Only the NMOS
   fingers are degenerated (W = 6, L = 6 over 30 um of res_high_po).

1.11 Sensor lift against the window when slow and hot
   The NMOS sensor's cascode and follower took their level from an I x R
   lift of res_high_po on the PTAT current, which rises with heat and with
   resistors high while the Y window falls. At ss, 1.71 V and 125 C with
   code 31 conveyor 2's M4 kept about 30 mV of V_SD at the bottom of the
   swing, and THD was -42.3 dBc against -46 dBc. The lift is now a tap at
   4/15 of a vdd divider with the diode's current returned beside it, and THD
   at slow_hot is -53.1 dBc at code 31 (``signoff sim signoff/alembic.toml
   thd --corner slow_hot``).

1.12 Bank 1's floor against the source capacitance
   With 0 pF of source and the passives high, Q = 0.707 needs R1 near
   8.3 kOhm, and bank 1 started at 8.5 kOhm. Six R_min units in the bank
   gave Q(0) = 0.708 at ss with the passives high and 5 pF, and five gave
   Q(31) = 0.692 at ff with them low and 0 pF. The bank now holds five
   units and filter_core adds one external resistor for each bank: 851 Ohm
   for bank 2, and for bank 1 815 Ohm on the schematic conveyor. With the
   drawn conveyor and its divider lift (1.11) Q rose by about 2 %, Q(0)
   reached 0.719 at ss with 5 pF, and bank 1's resistor is now about
   600 Ohm. ``make reach`` records both
   banks' reach in runs/bank_reach.md.

1.13 M4 out of saturation on fast transistors with the passives high
   At ff and 125 C with the resistors and capacitors high, code 31 swung
   conveyor 2's xi from 0.558 V to 0.793 V at 1.71 V while the bottom
   sensor held bottom_in near 0.48 V, so M4 kept 75 mV of V_SD at the foot
   of the swing. THD was -43.3 dBc at 1.71 V and -45.8 dBc at 1.89 V
   against -46 dBc. The sign-off corner fast_hot pairs ff with the
   passives low, which gives the smallest swing, and the crossings took ff
   hot only with them low. A lower bottom_in raises M4's current through
   its DIBL, so R_X,int at fast_hot, 5 Ohm above its 1600 Ohm floor, fell
   by about 0.7 Ohm per mV. The sensor's gate on gate_n, so that bottom_in
   followed xi, held M4's V_SD but took the bottom mirror out of saturation
   instead (-38.6 dBc). The sensor's follower is now W = 2, L = 3, at three
   times the lift diode's density, which lowers bottom_in by 20 mV at
   slow_cold and 56 mV to 65 mV when hot. The Y branch's source and sink at
   0.925 of a half unit take R_X,int back to 1645.1 Ohm at fast_hot and
   2676.9 Ohm at slow_cold (``signoff run signoff/ccii.toml``). L = 4 gave
   about 4 dB more THD margin but cost 0.07 dB more dynamic range. THD at
   the crossings is now -50.5 dBc at worst, at ff, 1.71 V, 125 C with the
   passives high and code 31, and -52.4 dBc at 1.89 V (``make
   crossings``). The dynamic range at fast_hot and code 0 is 56.44 dB
   against 56.46 dB before (``make results``). At fs, 1.71 V and 125 C,
   which the crossings do not take, THD at code 31 rose from -36.8 dBc to
   -41.3 dBc (exploration runs of the thd deck on the schematic conveyor)
   and still misses -46 dBc; that skew is open.

2. Output op-amp
================

2.1 Input pair near triode at slow_cold
   pfet_01v8 loads need 1.18 V of V_SG at tt. Fixed by moving the loads and
   the output device to pfet_01v8_lvt.

2.2 Low gain at fast_hot
   An output device at L = 1 (and at L = 0.6) against L = 2 loads lifted the
   first stage's output above the mirror node and pushed the loads towards
   triode, down to 38 dB of gain. Fixed by giving the output device the load's
   L = 2 finger at a 2:1 ratio.

2.3 Input noise
   A 20 uA tail gave 18 nV/rtHz. Moving from a 20 uA and 60 uA split to 40 uA
   and 40 uA gave 11.9 nV/rtHz at tt.

2.4 Nulling resistor
   4.3 kOhm gave 58 degrees in the TIA loop at fast_hot, 6.8 kOhm gives 64
   degrees, and 8 kOhm collapses the margin to about 25 degrees.

3. Mid-rail buffer
==================

3.1 First buffer unstable
   The first flipped-follower buffer crossed unity at 150 MHz to 210 MHz with
   -24 degrees of margin at +40 uA. Capacitors on both output gates brought it
   to 47.6 degrees at tt and 31.8 degrees at slow_cold, at the cost of output
   impedance.

3.2 Output impedance and noise (open)
   The follower's own output resistance set 45 Ohm to 59 Ohm at 100 kHz, the
   compensation capacitors 118 Ohm to 266 Ohm at 1 MHz, and a 43 kOhm divider
   from vdd gave 67 nV/rtHz at 10 kHz. The divider is now a filtered replica
   stack, the follower has ten fingers at 12.5 uA and the sinks are long. The
   block bench gives 19 nV/rtHz to 24 nV/rtHz at 100 kHz. In the channel
   (``vcm_loop`` bench) the output impedance is 34 Ohm to 82 Ohm at 100 kHz
   and 116 Ohm to 182 Ohm at 1 MHz against 30 Ohm: the follower sits near
   triode under its cascode, which holds the loop gain low. A smaller
   compensation leg (0.5 pF, with a 1 kOhm snubber) now gives 46.5 Ohm to
   74.2 Ohm at 1 MHz. A folded follower gave 7 Ohm to 10 Ohm at 100 kHz at
   every corner but cost 0.07 dB of dynamic range at fast_hot and lowered
   vcm by up to 54 mV, so it was not kept (the mid-rail buffer's recorded
   attempts in runs/). With the lift tap a quarter unit higher (3.7) the
   ``vcm_loop`` bench gives 15.9 Ohm to 62.0 Ohm at 100 kHz and 43.9 Ohm to
   64.7 Ohm at 1 MHz.

3.3 Class-AB idle current spread
   The first floating control pair's density did not match its diodes, so the
   idle current ran from 34 uA at slow_cold to 87 uA at fast_hot. With the
   pair at a quarter of its diodes' width it runs 28 uA to 57 uA, 40 uA at tt.

3.4 Reference filter too slow for start-up
   The second buffer filtered its reference with 2 MOhm and 25 pF, a 50 us
   time constant, and the channel took 147 us to settle against 50 us. The
   filter resistor is now 200 kOhm.

3.5 Reference follower margin
   In the channel the follower of vref to vrefo had 48 to 54 degrees with the
   ADC's 5 pF on its output. A 1 kOhm res_high_po between the follower and the
   pin isolates the load, and the margin is 75 to 85 degrees.

3.6 Reference filter charged from 0 V
   After 3.4 the filter's MIM still charged from 0 V through 200 kOhm with
   the passives high, and start-up took 52.5 us at ss and 125 C against
   50 us. A quarter of the MIM now returns to vdd, so vg ends the supply ramp
   near its final value, and start-up takes 36.0 us at slow_cold and 31.6 us
   at slow_hot (``signoff sim signoff/alembic.toml startup``). With the lift
   tap of 3.7 it takes 35.5 us at slow_cold and 35.7 us at slow_hot (``make
   results``, extracted run).

3.7 vcm too low at fs and 125 C
   The trim at the fs crossing (fs at 1.71 V) held its corner within 3 % at
   27 C, but with the codes held it fell to 357.1 kHz at 125 C, 10.7 % from
   400 kHz against 10 %. The replica put vcm at 0.602 V there and the output
   NMOS's gate at 0.435 V, so the follower and its cascode were both in
   triode (605 Ohm at 100 kHz), and the conveyors' M4, whose drain the
   bottom sensor holds at 0.475 V, had about 0.13 V of V_SD. A folded
   follower (7 Ohm to 20 Ohm) lowered vcm by 62 mV and the corner fell to
   334.2 kHz, so M4's headroom is the larger part. With the lift tap six
   and a half units above vss (vcm 15 mV to 38 mV higher) the drift was
   8.3 %, but the higher vcm at fast_hot gave M4 enough V_SD that the
   conveyor's R_X,int fell to 1593.4 Ohm against the 1600 Ohm of its own
   row, which the clean-clone CI caught. The tap now sits six and a quarter
   units above vss: R_X,int is 1605.1 Ohm at fast_hot (1645.1 Ohm after
   1.13) and the drift at the fs crossing 9.4 % (``make trim-crossings``;
   the attempts are recorded with the fs crossing's runs in runs/). With
   the bottom sensor of 1.13 it is 4.3 %.

3.8 vrefo's load missing from the pin table
   The follower, with the isolation resistor of 3.5, is stable only with a
   load on vrefo. With the top level's wiring alone on the pin, a 2 uA,
   20 ns current kick into vrefo at slow_hot and code 13 left a sustained
   oscillation, and the other corners rang and decayed. With the ADC's 5 pF,
   the load of the ``follower_loop`` bench, the kick dies away at every
   corner. The datasheet's pin table gave vout its load but not vrefo, and
   now gives both.

4. Channel
==========

4.1 Bench reference with a second operating point
   The block benches' PTAT reference fed an ideal current into a cascoded
   diode. At slow_cold ngspice found a second solution with the cascode off
   and vbp at -1.6 kV for some bank codes, so R_X,int jumped between 2.41 kOhm
   and 2.79 kOhm and the bank read as non-monotonic. The reference diodes are
   no longer cascoded, and the bank is monotonic at every corner.

4.2 Block benches at the wrong vcm
   The ccii and trim_bank benches first placed vcm at the centre of the
   conveyor's own transconductance window, which at slow_cold landed at
   1.15 V, well above the channel's 0.91 V. They now take vcm from the
   vcm_buffer cell.

4.3 Dynamic range (open)
   The first whole channel gave 46.4 dB to 47.5 dB at tt against 57 dB. The
   reworked channel gave 58.2 dB at tt and 56.2 dB at fast_hot and code 0,
   and after the third attempt, on the drawn cells, 56.3 dB there; the steps
   between are recorded with the dynamic-range attempts under runs/. A
   per-device noise summary at tt and code 0 showed flicker of the conveyors'
   small mirror devices first (the Z- turnaround diodes, quarter copies
   mirrored up four times), then the noise of the bias lines (the one unit
   that pulls the vbp diode), then the mid-rail buffer's divider.

4.4 Output offset from the Y sink
   The idle output sat 17.2 mV to 27.5 mV from vrefo over the corners, and
   41.5 mV at worst over 8 mismatch samples at tt, against 20 mV. Conveyor
   2's Y branch took its 2.5 uA sink from a half unit at w = 3 and l = 6,
   which lost about 7 % of its current to its narrow channel, and the
   0.25 uA left over at Y reached the TIA. The sink is
   now w = 6 and l = 12.5. The offset is 1.4 mV to 8.1 mV over the corners
   on the schematic and 1.6 mV at slow_hot on the drawn conveyor, and
   13.3 mV at worst over the 8 samples on the drawn conveyor (``signoff sim
   signoff/alembic.toml power --corner tt --samples 8``).

4.5 Rows missed at the added crossings (open)
   The crossings of 1.13 also ran the other shortest benches. The
   transimpedance is 61.5 kOhm at ff, 1.71 V, 125 C with the passives high
   and 61.0 kOhm at 1.89 V, against 60 kOhm: Rf is res_high_po, high and
   hot, and the conveyor before 1.13 gave the same (61.4 kOhm). The bias
   cell's worst unit copy is 1.54 % off at ss, 1.71 V, -40 C with the
   passives low, against 1 %. The dynamic range at ff, 1.71 V, 125 C with
   the passives low is 56.45 dB, the noise of 4.3. All three are listed
   (``make crossings``, runs/crossings.md).

5. Layout
=========

5.1 Resistors at the kit's fixed widths make no noise
   Magic draws res_high_po at 0.35, 0.69, 1.41, 2.85 and 5.73 um as those
   widths' own devices, which ngspice models without thermal noise and with
   less drift. The first bank unit was 1.41 um wide. Every drawn resistor
   now takes a width outside the five (1.77 um in the bank, 0.5 um in the
   conveyor), and the extracted bank's noise is 4kTR of its own resistance
   at every corner (row ``bank_thermal`` in the trim_bank sign-off).

5.2 Bias devices split into fingers
   The bias sources and sinks were first drawn as several narrower fingers.
   The kit's models are binned by each finger's width, so the split devices
   took other parameters than the schematic's single wide devices, and the
   extracted Z gains fell to 0.978 against 0.98. They are drawn as single
   fingers of the schematic's full width.

5.3 Z step bench drifting in its window
   The first Z step bench measured overshoot over a window in which the
   outputs still drifted towards their DC levels, and read the drift as
   overshoot. The outputs are held at DC by 10 H inductors to their loads'
   levels, and the window is short, so only the step's response is read.

6. Production trim
==================

6.1 Tester gates read as a sign-dependent capacitance
   The first trim bench runs found the charge signs of the pin lines 1.6 %
   apart and those of C1 0.9 % apart, against the procedure's 0.5 % check,
   with 50 ns and 2 ns time steps alike and with a 10 mV and a 50 mV lead
   alike. The tester alone (ideal capacitors, a 5 kOhm join and its 100 MOhm
   board leakage) fitted to 0.00 %; replacing the join gate by a resistor
   brought the pin lines to -0.1 %. The tester gates (NMOS 1 um, PMOS 2 um)
   had a resistance that rose by about 25 % over +-0.1 V around the
   pre-charge level, and the sense line's charge through the sense gate and
   the force line's through the force gate then lagged by an amount that
   changed along the ramp, in opposite ways for the two signs. The gates are
   now NMOS 1.5 um and PMOS 6 um, whose resistance has its maximum at the
   pre-charge level (within 4 % at tt and 6 % at ss over +-0.1 V): pin lines
   +0.06 %, C1 -0.01 %, C2 -0.31 % at tt.

6.2 Ramps timed from a lead crossing, modelled from the release
   The trim bench times each ramp from a crossing 10 mV past the pre-charge
   level, while the procedure modelled the time from the release, with the
   jump J R of the phase-lead resistor. The jump is a fixed time shift that
   the two crossings cancel, so the model subtracted it twice over and put
   the error into the charge signs. Each charge reading now carries its lead,
   and the procedure models the time between the two crossings.

6.3 Ramps cut short at ss
   Node A's own offset current (0.75 uA at tt, 0.83 uA at ss in tsel 3)
   slows the ramp against it, and at ss the -2 uA ramp needed more than its
   window; the measure then found a crossing in the next ramp and read
   C1 as 227 pF. Each window now allows 1.2 uA of offset, and the bench
   fails a crossing outside its ramp's window. The procedure's fit also
   failed at ss from its equal-capacitance start; it now starts from the
   leakless linear solution and halves a Newton step that raises the
   residual.

6.4 Corner 8 % high after the trim: placeholder lags
   With one 3.5 degree lag per conveyor and a 3 MHz TIA pole, the trimmed
   typical part landed at 431 kHz for a predicted 398 kHz. The model bench's
   fit of the extracted conveyor gives an X lag of 5.7 ns, a Z+ lag of
   22 ns and a Z- lag of 38 ns at 400 kHz, so the damping path lags 6.3
   degrees and the loop 10.3 degrees; the TIA's pole is 2.2 MHz. The
   procedure now carries the three lags and the pole separately, from the
   model bench at tt, and the bank's span in rho units (6850 Ohm, the bits'
   sum over x_gain a_n), where the design's 31 x 205 Ohm read the tt part's
   resistor factor as 1.078. The error fell to 3.1 % with 0 pF of source and
   3.9 % with 5 pF at 1.8 V.

6.5 Timed charges read the X side of a conveyor whose return is open
   The remaining 3 % was in the s^2 term of the response: the test-mode
   charges read C1 and C2 about 1.1 pF and 0.9 pF above the MIM and the
   node's devices. With its return open, a conveyor's X node follows Y, and
   the current that charges its X side (bank, R_min, wire and the open
   return gate) comes out of Z-: straight into node A for C1, and for C2
   through node A's hold by conveyor 1, which hands it to node B. A bench of
   the extracted conveyor in its X side (benches/model/x_side.sp) reads
   1.20 pF through Z- with the return open against the closed loop, for
   either bank's R_min; the procedure takes it off both readings. With it
   the response's f0 and Q from the readings agree with the channel's within
   0.2 % and 0.1 %, and the trim error at tt fell to 0.7 % to 1.6 % over the
   three supplies.

6.6 One mismatch sample rejected for its C2 charge signs
   With the ramps timed from a 10 mV lead crossing, seven of the eight
   mismatch samples at tt trimmed within 2.3 %, but the eighth read C2 0.51 %
   apart between the signs with 5 pF of source, against the 0.5 % check. In
   tsel 4 node A is held by conveyor 1 while node B ramps, and that hold was
   still settling when the first crossing came. The first crossing is now
   40 mV past vcm, which lets the hold settle before the timing starts. All
   eight samples now trim, at 1.9 % to 2.6 % (trim bench at tt with 8
   samples).

6.7 Trimmed corner 1.2 % above the prediction: the TIA as one pole
   With every constant refitted on the longer Y sink, the trimmed corner at
   27 C and 1.8 V lay 0.9 % to 1.3 % above the procedure's own prediction at
   every corner and mismatch sample, and ``trim_error`` reached 2.87 % at
   slow_cold and 1.89 V against 3 %. The simulated and predicted responses
   of the tt part (``trim`` bench's deck at 27 C with its codes, against the
   procedure's response of the same readings) had the same phase at
   400 kHz to 0.2 degree but the simulation 0.11 dB higher there and 0.77 dB
   higher at 1 MHz. The procedure took the TIA as one pole fitted to its
   phase at 400 kHz (2.21 MHz), which gives -0.13 dB there, where the TIA
   itself droops by -0.03 dB: its closed loop is a pole pair, and one pole
   with the same phase overstates the droop that moves the -3 dB point. The
   model bench now reads the TIA's phase and magnitude at 400 kHz against
   1 kHz and gives the pair that holds both (3.66 MHz, Q = 0.614 at tt), the
   procedure and the synthetic part use that pair, and the prediction is
   within 0.35 % of the simulated corner at 1.8 V at every sign-off corner
   and mismatch sample (sign-off run). The fs crossing still missed, for
   another cause (3.7). With the lift tap moved the constants were fitted
   again at tt (3.66 MHz, Q = 0.613).

7. Verilog-A model
==================

7.1 Model channel 26 dB cleaner than the transistors
   The first model-thd record gave -83 dBc at tt, code 16, 8 uA and
   20 kHz, where the transistor channel gives -57.2 dBc. The model's only
   nonlinear term was the cubic of the Z copies (-0.085 % at 8 uA), while
   the class-AB loop's R_X,int bends with its current: the X voltage against
   the X current of the Y sweep has a square term of 2.0 % of R_Xdig at
   8 uA. The model now carries a square and a cube term in the X voltage,
   fitted from the same sweep, and gives -56.8 dBc there, and -43.1 dBc at
   100 kHz against -43.4 dBc on the transistors (the ``thd`` bench's deck
   of the extracted channel at tt and code 16, run by hand in ngspice with
   the tone at 100 kHz over 30 us).
