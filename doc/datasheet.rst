=====================================
alembic-filter anti-alias front end
=====================================

1. Description
==============

alembic-filter takes a sensor's current and hands it to an ADC as a voltage,
low-pass filtered against aliasing. It is a second-order current-mode
Butterworth low-pass with its corner at 400 kHz, built on SKY130 for a 1.8 V
supply from two resistance-tunable dual-output CCIIs, two grounded MIM
capacitors and a transimpedance amplifier. Each conveyor is tuned by a 5-bit
bank of poly resistors between its internal X node and its X pin, so a trim
code changes no bias current. The corner and Q are trimmed in production
through a test mode that reaches the filter's nodes from two tester pins.

2. Block diagram
================

The sensor current enters node A. Conveyor 1 follows node A and conveyor 2
follows node B; each returns its X current through its bank to the mid-rail
vcm. Their Z outputs close a two-integrator loop, and conveyor 2's Z+ output
feeds the TIA's virtual ground.

::

   iin --> node A --+-- C1 -- vss              node B --+-- C2 -- vss
                    |                                    |
               +----+----+ Z- --> node A            +----+----+ Z- --> node A
               | Y CCII 1 | Z+ --> node B            | Y CCII 2 | Z+ --> TIA --> vout
               +----+----+                          +----+----+
          bank 1 -- x1 -- return gate --+-- return gate -- x2 -- bank 2
                                       vcm (mid-rail buffer)
   vref --> follower --> vrefo          test_mux: nodes A, B, x1, x2 --> atf, ats
   alembic_ctrl --> code1[4:0], code2[4:0], test, tsel[2:0]

3. Pins
=======

The analog top cell ``alembic_filter`` has the pins below. The digital inputs
are 1.8 V CMOS levels from the control register.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.71 V to 1.89 V
   * - iin
     - input
     - sensor current into node A, 8 uA peak full scale, from at least
       10 MOhm in parallel with 0 pF to 5 pF
   * - vout
     - output
     - vref - 50 kOhm x Iout into the ADC, 5 pF load
   * - vrefo
     - output
     - vref through a unity-gain follower, the level vout idles at, into
       the ADC's 5 pF load. The follower is not stable with the pin unloaded.
   * - ibias
     - input
     - 10 uA at 27 C, proportional to absolute temperature
   * - code1[4:0], code2[4:0]
     - input
     - trim codes of conveyors 1 and 2, 0 is the lowest resistance
   * - test, tsel[2:0]
     - input
     - test mode and its path
   * - atf, ats
     - analog
     - tester force and sense pins, through separate gates

4. Control register
===================

The register shifts in on the rising edge of sclk, most significant bit
first. On the rising edge of le it copies to its outputs only if exactly 14
bits were shifted since the last le or reset, and otherwise keeps its outputs.
rst_n clears it asynchronously to code 13 on both banks with test low. sdo is
the last shift stage. The fields are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 20 20

   * - Bits
     - Field
     - Reset
   * - 4:0
     - code1
     - 13
   * - 9:5
     - code2
     - 13
   * - 10
     - test
     - 0
   * - 13:11
     - tsel
     - 0

The register is timed by the kit's OpenROAD flow (sky130hd) at its slow and
fast corners with a 5 % derate, with the constraints below. le is timed as a
clock of sclk's period and phase, so the tester raises it no sooner than one
sclk period after the last sclk edge of a word.

.. list-table::
   :header-rows: 1
   :widths: 50 15 35

   * - Parameter
     - Value
     - Note
   * - sclk period
     - 50 ns min
     - 20 MHz
   * - sdi and rst_n valid after sclk rises
     - 10 ns max
     - input delay, 20 % of the period
   * - sdo and register outputs, time left to the next edge
     - 10 ns
     - output delay, 20 % of the period, 0.02 pF load
   * - Worst setup slack
     - 37.8 ns
     - routed, slow and fast corners
   * - Worst hold slack
     - 0.215 ns
     - routed, slow and fast corners

The slacks come from ``signoff sim signoff/alembic.toml flow`` (rows
``logic_setup_slack``, ``logic_hold_slack``), and the router left no
violation (``logic_route``).

5. Test mode and trim
=====================

With test high the test multiplexer connects the tester pins as below. The
force gate carries the tester's current and the sense gate carries none, and
every DC reading is the difference of two forced currents, so offsets cancel.

.. list-table::
   :header-rows: 1
   :widths: 8 14 14 30 34

   * - tsel
     - atf to
     - ats to
     - X returns
     - Reading
   * - 0
     - node A
     - node B
     - closed
     - rho0 = R2/a2n
   * - 1
     - node B
     - node A
     - closed
     - rho1 = R1/a1p
   * - 2
     - node B
     - node B
     - closed
     - rhoBB
   * - 3
     - node A
     - node A
     - open, node B held at vcm
     - C1 with both pin lines
   * - 4
     - node B
     - node B
     - 1 closed, 2 open
     - C2 with both pin lines
   * - 5
     - ats
     - atf
     - open
     - the pin lines alone
   * - 6
     - none
     - x1
     - closed
     - conveyor 1's X pin against vcm
   * - 7
     - none
     - x2
     - closed
     - conveyor 2's X pin against vcm

Node B is held at vcm by a small gate in tsel 3, and in tsel 4 return 1
stays closed while return 2 opens, so the node that is not being timed keeps
a DC path. A capacitor reading taken after 1 ms in tsel 3 differs from one
taken at once by 0.15 % at most, and vout settles within 1 mV at most 5.6 us
after test falls from any tsel (``trim_states`` bench at tt, slow_cold and
fast_hot on the extracted channel).

The trim procedure (``python3 -m alembic.procedure READINGS``) reads a plain
file with one reading a line. Each line gives the state, the codes and the
forced current, then the sensed voltage for a DC reading or the timed ramp
for a charge, as in the examples below.

.. code-block:: text

   tsel=0 code1=13 code2=8  force=-2e-06 sense=0.8812
   tsel=3 code1=13 code2=13 force=+2e-06 lead=+0.04 step=+0.1 time=2.61e-06

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Reading
     - States
     - Taken as
   * - rho0, rho1
     - tsel 0, 1
     - ats against two forced currents of +-2 uA at codes 0, 1, 2, 4, 8,
       16 and 31 of the bank read, the other bank at 13
   * - rhoBB
     - tsel 2
     - ats against +-2 uA at code1 0 and 31
   * - C1, C2, pin lines
     - tsel 3, 4, 5
     - after a pre-charge to vcm through atf, the time from vcm + lead to
       vcm + lead + step at +-2 uA and +-4 uA

The DC readings are differences of two forced currents, so the offsets cancel.
The four ramps of each node give its capacitance, its leakage conductance and
its offset current. Each ramp is timed from 40 mV past vcm, which lets the
held node settle before the timing starts. The procedure takes the resistor
factor of each part from the bits' sum, scales the phase-lead resistors in
series with C1 and C2 by it, and takes the X side of a conveyor whose return
is open (1.2 pF, which the timed charges read and the closed loop does not)
off both capacitor readings. It then picks code2 for the corner and code1 for
Q within 3 % of 0.707 and prints both codes with the predicted corner and Q.
The only constants are the conveyors' lags and the TIA's pole pair, fitted on
the extracted conveyors at tt; their spread over the process corners at 27 C
moves the predicted corner by -0.17 % to +0.12 % (tt, ss, ff, sf and fs)
against the 0.5 % that the error budget gives them, and by -0.16 % to
+0.18 % with the rho scale and the X side as well (``make constants``).

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Constant
     - Value
   * - X lag
     - 6.11 ns
   * - Z+ lag
     - 22.4 ns
   * - Z- lag
     - 38.1 ns
   * - TIA pole pair, natural frequency
     - 3.66 MHz
   * - TIA pole pair, Q
     - 0.613
   * - Bank span in rho units
     - 6850 Ohm
   * - X side of an open return
     - 1.2 pF

The procedure rejects a part, naming the reading at fault, when a reading is
missing, non-numeric, out of range or non-monotonic over the code, when a
bank's span differs from the sum of its bit weights by more than 0.3 %, when
the charge signs disagree by more than 0.5 %, when the best code pair misses
400 kHz by more than half a step, or when Q misses 0.707 by more than 3 % at
every code1.

The trimmed corner of the extracted channel is given below. Each part is
read at 27 C and 1.8 V, trimmed with 0 pF and with 5 pF of source, and
simulated with its codes at the row's supply (``trim`` bench, ``signoff sim
signoff/alembic.toml trim`` at each corner, and ``make trim-crossings``).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - Corner
     - Codes (0 pF)
     - Codes (5 pF)
     - Error at 27 C (%)
     - Drift, -40 C to 125 C (%)
   * - tt
     - 17, 12
     - 9, 13
     - 0.77 to 1.19
     - 2.87 to 3.12
   * - slow_cold process, passives high
     - 7, 2
     - 2, 3
     - 0.87 to 1.72
     - 2.52 to 3.21
   * - fast_hot process, passives low
     - 31, 27
     - 20, 27
     - 0.38 to 0.85
     - 2.31 to 2.42
   * - tt, 8 mismatch samples
     - 17 to 18, 12 to 13
     - 8 to 9, 12 to 13
     - 0.40 to 0.97
     - 1.90 to 3.20
   * - sf, fs, ff at 1.71 V
     -
     -
     - 0.40 to 2.61
     - 2.42 to 4.33
   * - tt, passives high and low
     -
     -
     - 0.43 to 1.15
     - 2.87 to 3.10
   * - Limit
     -
     -
     - 3
     - 10

The largest drift is at fs with 1.71 V and no source capacitance, where the
trimmed corner falls from 389.6 kHz at 27 C to 382.7 kHz at 125 C, 4.3 % from
400 kHz. fs is a crossing that the ranges allow, not one of the sign-off
corners, and vcm sits lowest there. Over 200 virtual
parts a corner drawn across the passive spread and the source's range, the
procedure trims every part within 3 % of 400 kHz and of Q = 0.707 (``make
trim-yield``, on the model's constants at each corner).

6. Electrical characteristics
=============================

6.1 Channel
-----------

The table gives the channel at the four sign-off corners (tt at 1.8 V and
27 C; ss at 1.71 V and -40 C or 125 C with the passives high; ff at 1.89 V and
125 C with the passives low), without mismatch samples, in three views. The
schematic view takes every cell from its schematic. The extracted view takes
ccii and trim_bank from their drawn layouts and is the one that the sign-off
judges. The model view replaces both conveyors by the fitted Verilog-A model
and keeps the other cells at transistor level. Rows marked "own row" are the
design's limits beyond the specification.

.. include:: characteristics.rst

The mismatch rows and the trim rows are given by the sign-off run (``make
test``) and by section 5.

The response of the channel at tt with both banks at codes 0, 16 and 31 is
shown below (``make plots``, extracted).

.. image:: response.png

The corner follows the code of both banks from 554.4 kHz at code 0 to
283.1 kHz at code 31 at tt, and code 13 gives 395.7 kHz.

.. image:: corner_vs_code.png

The output noise density at code 13 is shown below. Its rise towards 300 kHz
comes from voltage noise at the X terminals and on vcm, which conveyor 2's
Z+ output hands to the TIA without the biquad's roll-off (the ranking of
sources is in the third dynamic-range attempt under runs/).

.. image:: noise_density.png

6.2 Distortion
--------------

The distortion comes mostly from the conveyors' X path, whose class-AB loop
changes its resistance with the X current. It rises with frequency, because
the filter's loop holds the integrators' currents less tightly towards the
corner. The spectrum and the THD against amplitude below are taken on the
model channel at tt (``make model-thd``). At 8 uA and 20 kHz the model
channel is 1.0 dB lower than the extracted channel at tt, 1.5 dB lower at
slow_cold, 3.0 dB lower at fast_hot and 5.2 dB lower at slow_hot, at the
worst of codes 0, 16 and 31 (``make results``).

At the crossings that the ranges allow beyond the sign-off corners (fast and
hot at 1.71 V, fast transistors with the passives high, slow ones with them
low) the extracted channel's THD at 8 uA and 20 kHz is at most -50.5 dBc over
codes 0, 16 and 31, at ff, 1.71 V and 125 C with the passives high (``make
crossings``).

.. image:: thd_spectrum.png

.. image:: thd_amplitude.png

THD at 8 uA peak against the input frequency is given below for code 16 on
the model channel (``make model-thd``). The specification's limit of
-46 dBc applies at 20 kHz only. At 100 kHz the extracted channel gives
-44.2 dBc at tt and code 16 (the ``thd`` bench's deck at tt and code 16,
run by hand with the tone at 100 kHz, a 30 us transient and a 2 ns step),
against -43.8 dBc on the model.

.. include:: thd_frequency.rst

6.3 Verilog-A model
-------------------

``models/ccii.va`` models one conveyor with its bank. The X voltage follows Y
through one lag, V(x) - V(y) = R_Xdig I(x) + r_sq I(x)^2 + r_cu I(x)^3,
with R_Xdig = R_X,int + R_min + the weights of the bits that are set. Each Z
output is a_p or a_n times I(x), with a cubic term, through a lag of its own,
beside its output conductance and capacitance. The ``model`` bench fits
every parameter at the corner from transistor benches of the extracted
conveyor: the resistances and bit weights from DC, the square, cube and
cubic terms from a sweep of Y by +-126 mV at code 16, and the lags from the
phase of each X and Z transfer at 400 kHz with their real loads at codes 0,
16 and 31. The fitted parameters at code 13 are given below (``make
results``, model run).

.. include:: model_parameters.rst

The model channel's corner at code 13 agrees with the transistor channel's
within 0.09 % to 0.28 % over the corners, against the 3 % of row
``model_agreement``. Over all 32 x 32 code pairs at tt the model channel's
corner runs from 263.2 kHz to 550.2 kHz and its Q from 0.52 to 1.05
(``make model-grid``).

7. Layout
=========

ccii and trim_bank are drawn from the kit's device generators by the Magic
scripts in ``layout/``. Both pass DRC in KLayout and Magic with no error and
match their schematics in LVS.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 52

   * - Cell
     - Area (um2)
     - LVS devices
     - Extracted capacitance (fF)
   * - ccii
     - 19,256
     - 166
     - y 51.6, xi 169.7, zp 11.7, zn 12.6
   * - trim_bank
     - 2,664
     - 98
     - xi 1.1, x 49.4

.. image:: ccii_layout.png

.. image:: trim_bank_layout.png
