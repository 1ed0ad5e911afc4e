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
     - vref through a unity-gain follower, the level vout idles at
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

The trim procedure (``python3 -m alembic.procedure READINGS``) takes the three
DC readings over the codes and the timed charges of both nodes, each at two
current magnitudes of both signs after a pre-charge to vcm, which give C1, C2
and each node's leakage. It computes the passive high-frequency terms of each
part from its own readings, picks code2 for the corner and code1 for Q within
3 % of 0.707, and prints both codes with the predicted corner and Q. It
rejects a part, naming the reading at fault, when a reading is missing,
non-numeric, out of range or non-monotonic over the code, when a bank's span
differs from the sum of its bit weights by more than 0.3 %, when the charge
signs disagree, when the best code pair misses 400 kHz by more than half a
step, or when Q misses 0.707 by more than 3 % at every code1. Its tests run
synthetic parts over the passive spread and the source's capacitance range.

6. Electrical characteristics
=============================

The table gives the channel at the four sign-off corners (tt at 1.8 V and
27 C; ss at 1.71 V and -40 C or 125 C with the passives high; ff at 1.89 V and
125 C with the passives low), on the extracted ccii and trim_bank with the
other cells at transistor level, without mismatch samples. Rows marked
"own row" are the design's limits beyond the specification.

.. include:: characteristics.rst

The trim rows, the Verilog-A model's figures and the mismatch rows are given
by the sign-off run (``make test``) and are not repeated here.

The response of the channel at tt with both banks at codes 0, 16 and 31 is
shown below (``make plots``).

.. image:: response.png

The corner follows the code of both banks from 555 kHz at code 0 to 283 kHz
at code 31 at tt, and code 13 gives 395.5 kHz.

.. image:: corner_vs_code.png

The output noise density at code 13 is shown below. Its rise towards 300 kHz
comes from voltage noise at the X terminals and on vcm, which conveyor 2's
Z+ output hands to the TIA without the biquad's roll-off (the ranking of
sources is in the third dynamic-range attempt under runs/).

.. image:: noise_density.png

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
