Sizing
======

The sizes of the bank are kept in ``sizing/sizes.tcl``. The layout generators and the schematics draw them, and ``make sizing`` (``sizing/bank.tcl``) evaluates them at the four corners of the specification with gm/ID tables of the kit's models and the kit's mismatch parameters. Every figure in this document was printed by ``make sizing``, ``make attempts``, ``make finger-width`` or ``make cost`` on 2026-12-19, unless another run is named.

Devices
-------

Each unit is 40 identical stacks of the ``unit_cell`` primitive, and the reference is 4 more, so the mirror ratio is 1:10 with identical geometry. A stack is one diffusion column of 10 µm fingers that holds the mirror device M1 in two end fingers and both steering cascodes in two fingers each.

.. list-table::
   :header-rows: 1

   * - Device
     - Instances
     - W/L per unit (µm)
     - gm/ID at tt (1/V)
     - Vdsat at tt (mV)
     - σ at tt
   * - unit mirror M1
     - 6 units of 80 fingers, 10 µm each
     - 800/4
     - 7.6
     - 263
     - 0.031 % a unit
   * - unit cascodes (cold and hot)
     - 6 units of 2 x 80 fingers
     - 800/2 each
     - 9.9
     - 202
     -
   * - reference M1 and cascodes
     - 8 fingers each
     - 80/4, 80/2
     - 7.6
     - 263
     - 0.098 %
   * - input diode, main sink
     - 200 trim units each
     - unit 1/6.5 + 1/6.5
     - 12.4
     - 185
     - 0.098 %
   * - trim unit
     - 63, in bits of 1 to 32
     - 1/6.5 + 1/6.5 in series
     - 12.3
     - 186
     - 1.37 % a unit
   * - steering switch
     - 12
     - 10/1
     - in triode
     -
     -
   * - cascode gate driver
     - 12 inverters
     - 20/0.13 n, 40/0.13 p
     - switch
     -
     -

Vdsat is the larger of the model's saturation voltage and 2 ID/gm. σ is the spread of the device current from the kit's Pelgrom terms (2.2 mV·µm and 0.33 %·µm for the pmos, 3.9 mV·µm and 0.5 %·µm for the nmos) and its per-instance spreads of 4 nm in W and 2 nm in L, which are read from ``sg13g2_moslv_mismatch.lib`` at run time. A unit against the mean of the other five then has σ = 0.034 % against the 0.2 % of the unit_mismatch rows.

The trim unit gives σ(DNL) = 0.109 LSB at the MSB step at tt, so 4σ is 0.43 LSB against 0.5 LSB. At ff_cold and ss_cold the lower current density raises gm/ID to 15, and 4σ reaches 0.54 and 0.53 LSB. The DNL rows with mismatch are sampled at tt only, so this is a weakness and not a miss.

Finger width
------------

The kit states the model range of the lv devices as W from 0.15 µm to 10 µm. ``make finger-width`` holds one pmos (L = 2 µm) at 0.5 µA per µm of width and shows that beyond this range the model is not width-invariant:

.. list-table::
   :header-rows: 1

   * - Finger width (µm)
     - 2
     - 5
     - 10
     - 15
     - 20
     - 30
     - 40
     - 80
   * - Vsg (mV)
     - 588
     - 593
     - 595
     - 597
     - 608
     - 675
     - 727
     - 807

A 50 µm finger therefore moves node X by more than 100 mV against a 10 µm one. With an earlier stack of 50 µm fingers (M1 1000/4 and cascodes 1000/1 a unit), the direct simulation of the test ``sizing-second-simulation`` put node X at 740 mV and the gate line at 495 mV, where the tables of 10 µm fingers gave 552 mV and 639 mV. The fingers are 10 µm wide, inside the model range, so the bank holds about 3,000 devices (see the simulation cost document).

Node budget
-----------

The active cascode has its gate at vss, so node X sits at its Vsg. The table gives the margins in mV at both ends of the trim range (``!`` marks a miss).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - X
     - Gate line
     - V(iref)
     - M1 (≥ 100/60)
     - Cascode (≥ 80)
     - Sink (≥ 80)
     - Trim unit (≥ 80)
     - Switch drop (≤ 10)
     - iref headroom (≥ 450)
   * - tt
     - 0
     - 614
     - 611
     - 339
     - 323
     - 119
     - 424
     - 417
     - 7
     - 861
   * - tt
     - 63
     - 641
     - 573
     - 339
     - 260
     - 1 !
     - 386
     - 380
     - 6
     - 861
   * - ss_hot
     - 0
     - 623
     - 452
     - 360
     - 161
     - 108
     - 232
     - 224
     - 9
     - 720
   * - ss_hot
     - 63
     - 654
     - 409
     - 360
     - 88
     - -12 !
     - 189
     - 181
     - 8
     - 720
   * - ff_cold
     - 0
     - 593
     - 777
     - 322
     - 498
     - 125
     - 627
     - 621
     - 6
     - 998
   * - ff_cold
     - 63
     - 618
     - 744
     - 322
     - 441
     - 8 !
     - 594
     - 589
     - 5
     - 998
   * - ss_cold
     - 0
     - 645
     - 440
     - 401
     - 206
     - 181
     - 289
     - 284
     - 5
     - 679
   * - ss_cold
     - 63
     - 668
     - 406
     - 401
     - 150
     - 67 !
     - 255
     - 251
     - 5
     - 679

At ss_cold and trim code 63, the corner the plan feared most, the worst margin is the active cascode at 67 mV. M1 keeps 150 mV, the sinks under the gate line keep at least 251 mV and the iref pin keeps 679 mV of headroom. The threshold of the lv pmos is lower than the plan assumed (node X near 0.65 V rather than 0.75 V), so M1 has room to spare and the cascode has little.

The cascode margin at code 63 does not close at any corner. Its margin is about the cascode threshold with body effect less the 405.5 mV of the hot output, and it is smallest at ss_hot, where the threshold has fallen with temperature. A narrower or shorter cascode raises Vsg2 but lowers its gm/ID and VA, so the compliance gets worse faster than the margin grows. Six sizings were tried (``make attempts``):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Per unit (µm)
     - M1 margin, code 0 / 63 (mV)
     - Cascode margin, code 0 / 63 (mV)
     - Worst compliance (%)
   * - 1
     - M1 2000/4, cascodes 2000/1
     - 365 / 322
     - 70 / -30
     - -0.0070
   * - 2
     - M1 1000/4, cascodes 1000/1
     - 258 / 199
     - 92 / -12
     - -0.0084
   * - 3
     - M1 600/4, cascodes 600/1
     - 150 / 75
     - 108 / -6
     - -0.0105
   * - 4
     - M1 800/4, cascodes 400/1
     - 156 / 82
     - 112 / -8
     - -0.0126
   * - 5
     - M1 1000/4, cascodes 1000/2
     - 209 / 146
     - 107 / -11
     - -0.0067
   * - 6 (drawn)
     - M1 800/4, cascodes 800/2
     - 161 / 88
     - 108 / -12
     - -0.0076

Attempt 6 meets both compliance targets and every margin at code 0, with two thirds of the gate area of attempt 5. The cascode margin at code 63 stays open in the pending list. At code 63 the cascode leaves deep saturation only at the hot output, and the full-scale ratio row (0.06 %) judges the result once the bank is built.

Currents and compliance
-----------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Ic at code 0 (mA)
     - Gate current (nA)
     - Ic shift, LSB shift (%)
     - I·Rout (V)
     - Predicted compliance (%)
   * - tt
     - 0.5008
     - 39.2
     - -0.078, +0.078
     - 4715
     - -0.0050
   * - ss_hot
     - 0.5000
     - 20.2
     - -0.040, +0.040
     - 3262
     - -0.0072
   * - ff_cold
     - 0.5028
     - 51.8
     - -0.104, +0.104
     - 5263
     - -0.0045
   * - ss_cold
     - 0.4999
     - 15.4
     - -0.031, +0.031
     - 3097
     - -0.0076

The gate current is the tunnelling current of the 19,520 µm² of M1 gate into the gate line. It is taken from the reference diode, so it lowers Ic and raises the trim LSB by the same share, far below the 10 % of the ic and trim_lsb rows. The compliance is predicted from I·Rout = (gm/ID)₂ · VA₂ · VA₁ between 55.0 mV and 291.4 mV without the body effect of the cascode, so it errs high. The test ``sizing-second-simulation`` simulates one unit with its reference at tt in ngspice and finds node X at 612.5 mV, the gate line at 611.1 mV, a change of -0.0042 % and 6.37 nA of gate current in one unit (38.8 nA scaled to the bank), against 614, 611, -0.0050 % and 39.2 nA from the tables.

Drivers
-------

Each inverter drives the gate of one cascode group, 1,600 µm² of thin oxide or about 12 pF. Edges are estimated as the gate charge over the saturation current of the driver device at vdd/2, 1.3 ns to 3.4 ns over the corners. The make-before-break timing is left to the settle testbench.

Size of the bank
----------------

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Area estimate (µm²)
   * - pmos stacks (244) with dummies
     - 1,464 + 166
     - 91,806
   * - nmos units (463) with dummies
     - 926 + 434
     - 17,146
   * - switches and drivers
     - 36
     - 1,292
   * - total
     - 3,026
     - 110,243

The area estimate uses the drawn stack (14.00 µm x 22.88 µm) and rule pitches for the nmos units, without the wiring between blocks, so the stretch row of 30,000 µm² will not be met. The 10 µm fingers cost area in the two gate tracks on each side of every column.

Tables
------

``sizing/characterise.sp`` sweeps one 10 µm wide finger of each length in use (pmos 4, 2, 1 and 0.13 µm, nmos 1 and 0.13 µm, and the trim unit as two 1/6.5 devices in series) over Vgs at eight drain voltages and up to four source-bulk voltages, at the process and temperature of each corner. ``make tables`` runs it once a corner and writes ``sizing/tables/<corner>.tbl``, whose first line names the generator. The tables are committed, and the test ``sizing-tables-current`` checks that a fresh run of the tt corner gives the same file.
