Sizing
======

The sizes of the bank are kept in ``sizing/sizes.tcl``. The layout generators and the schematics draw them, and ``make sizing`` (``sizing/bank.tcl``) evaluates them at the four corners of the specification with gm/ID tables of the kit's models and the kit's mismatch parameters. The trim code is offset binary, so the main sink is 168 trim units against 200 in the input diode, and code c gives (168 + c) units of 0.25 µA into the PMOS reference. Ic is 0.42 mA at code 0, 0.5 mA at code 32 and 0.5775 mA at code 63. The figures of this document were printed by ``make sizing`` and ``make attempts`` on 2026-12-19 after the centred range, and the full-scale simulations by ``tclsh sizing/fullscale.tcl`` at each corner on the same day. The finger-width figures come from ``make finger-width`` on 2026-12-19, before the centred range.

Devices
-------

Each unit is 40 identical stacks of the ``unit_cell`` primitive, and the reference is 4 more, so the mirror ratio is 1:10 with identical geometry. A stack is one diffusion column of 10 µm fingers that holds the mirror device M1 in two end fingers and both steering cascodes in two fingers each. The input diode and the main sink set only the unit ratio, but they are drawn as fingers of the trim unit's own width and length (1/6.5 + 1/6.5 in series). With fingers 8 µm wide the narrow-width shift of the threshold left a 1 µm trim unit about 71 % of its share, and the trim bench read an LSB of 0.355 % of Ic at tt against the 0.45 % to 0.55 % of the trim_lsb row (``signoff sim`` of the trim bench on the schematic, 2026-12-19). Every trim unit is its own instance.

W and L are those of one schematic device, and the count is the number of such devices in the bank. gm/ID and Vdsat are given at tt and trim code 32.

.. list-table::
   :header-rows: 1

   * - Device
     - Drawn as
     - W/L (µm)
     - Count
     - gm/ID (1/V)
     - Vdsat (mV)
     - σ at tt
   * - unit mirror M1
     - 6 units of 40 stacks, 2 fingers of 10/4
     - 20/4
     - 240
     - 7.6
     - 263
     - 0.031 % a unit
   * - unit cascodes (cold and hot)
     - 6 units x 2 of 40 stacks, 2 fingers of 10/2
     - 20/2
     - 480
     - 9.9
     - 202
     -
   * - reference M1
     - 4 stacks, 2 fingers of 10/4
     - 20/4
     - 4
     - 7.6
     - 263
     - 0.098 %
   * - reference cascodes
     - 2 x 4 stacks, 2 fingers of 10/2
     - 20/2
     - 8
     - 4.9 (triode)
     -
     -
   * - input diode
     - 200 fingers of 1/6.5 + 1/6.5 in series
     - 1/6.5
     - 400
     - 12.4
     - 185
     - 0.098 %
   * - main sink
     - 168 fingers of 1/6.5 + 1/6.5 in series
     - 1/6.5
     - 336
     - 12.3
     - 186
     - 0.105 %
   * - trim unit
     - 63 instances of 1/6.5 + 1/6.5 in series, in bits of 1 to 32
     - 1/6.5
     - 126
     - 12.3
     - 186
     - 1.37 % a unit
   * - steering switch
     - 12 of 10/1
     - 10/1
     - 12
     - in triode
     -
     -
   * - cascode gate driver
     - 12 inverters
     - n 20/0.13, p 40/0.13
     - 12 + 12
     - switch
     -
     -
   * - trim complement logic
     - 6 inverters
     - n 1/0.13, p 2/0.13
     - 6 + 6
     - switch
     -
     -

Vdsat is the larger of the model's saturation voltage and 2 ID/gm. σ is the spread of the device current from the kit's Pelgrom terms (2.2 mV·µm and 0.33 %·µm for the pmos, 3.9 mV·µm and 0.5 %·µm for the nmos) and its per-instance spreads of 4 nm in W and 2 nm in L, which are read from ``sg13g2_moslv_mismatch.lib`` at run time. A unit against the mean of the other five then has σ = 0.034 % against the 0.2 % of the unit_mismatch rows. The reference cascodes run in triode at tt and ff_cold, where their drain is the gate line, so their Vdsat is left out of the table.

The gm/ID tables hold the trim unit as a 1 µm pair, which is also the finger of the input diode and the main sink. The tables do not hold the output conductance that the sinks show between the diode's drain voltage (about 0.33 V) and the gate line, and the benches find Ic 0.7 % to 7.6 % above the 0.500 mA printed here (see the verification document).

With the option ``-devices`` the script prints only one line per device role, ``device NAME TYPE W L COUNT`` with W and L in µm as in the table, for the schematic tests to read.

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

A 50 µm finger therefore moves node X by more than 100 mV against a 10 µm one. With an earlier stack of 50 µm fingers (M1 1000/4 and cascodes 1000/1 a unit), the direct simulation of the test ``sizing-second-simulation`` put node X at 740 mV and the gate line at 495 mV, where the tables of 10 µm fingers gave 552 mV and 639 mV. The fingers are 10 µm wide, inside the model range, so the bank holds about 3,050 devices by the estimate below (see the simulation cost document).

Node budget
-----------

The active cascode has its gate at vss, so node X sits at its Vsg. The node table is evaluated at trim codes 0, 32 and 63. Margins are Vds − Vdsat in mV. At code 63 the cascode margin is given in parentheses and is not judged, because the full-scale compliance takes its place.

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
     - Full-scale compliance (%)
   * - tt
     - 0
     - 599
     - 633
     - 339
     - 358
     - 170
     - 446
     - 438
     - 8
     - 861
     -
   * - tt
     - 32
     - 614
     - 611
     - 339
     - 323
     - 119
     - 424
     - 417
     - 7
     - 861
     -
   * - tt
     - 63
     - 627
     - 591
     - 339
     - 292
     - \(64)
     - 405
     - 398
     - 7
     - 861
     - -0.0076
   * - ss_hot
     - 0
     - 607
     - 477
     - 360
     - 200
     - 159
     - 257
     - 248
     - 9
     - 720
     -
   * - ss_hot
     - 32
     - 623
     - 452
     - 360
     - 161
     - 108
     - 232
     - 224
     - 9
     - 720
     -
   * - ss_hot
     - 63
     - 638
     - 430
     - 360
     - 125
     - \(54)
     - 210
     - 202
     - 8
     - 720
     - -0.0131
   * - ff_cold
     - 0
     - 580
     - 797
     - 322
     - 530
     - 176
     - 646
     - 639
     - 7
     - 998
     -
   * - ff_cold
     - 32
     - 593
     - 777
     - 322
     - 498
     - 125
     - 627
     - 621
     - 6
     - 998
     -
   * - ff_cold
     - 63
     - 606
     - 760
     - 322
     - 470
     - \(70)
     - 610
     - 604
     - 6
     - 998
     - -0.0066
   * - ss_cold
     - 0
     - 632
     - 459
     - 401
     - 237
     - 233
     - 308
     - 302
     - 6
     - 679
     -
   * - ss_cold
     - 32
     - 645
     - 440
     - 401
     - 206
     - 181
     - 289
     - 284
     - 5
     - 679
     -
   * - ss_cold
     - 63
     - 656
     - 423
     - 401
     - 178
     - \(128)
     - 272
     - 267
     - 5
     - 679
     - -0.0112

Every requirement closes at every corner and code. The worst figure of each requirement is given below.

.. list-table::
   :header-rows: 1

   * - Requirement
     - Codes
     - Worst
     - Corner and code
   * - M1 Vsd − Vdsat ≥ 100 mV
     - 0, 32
     - 161.1 mV
     - ss_hot, 32
   * - M1 Vsd − Vdsat ≥ 60 mV
     - 63
     - 125.2 mV
     - ss_hot, 63
   * - cascode Vsd − Vdsat ≥ 80 mV
     - 0, 32
     - 108.0 mV
     - ss_hot, 32
   * - full-scale compliance within 0.02 %
     - 63
     - −0.0131 %
     - ss_hot, 63
   * - sink Vds − Vdsat ≥ 80 mV
     - all
     - 210.3 mV
     - ss_hot, 63
   * - trim unit Vds − Vdsat ≥ 80 mV
     - all
     - 202.3 mV
     - ss_hot, 63
   * - switch drop ≤ 10 mV
     - all
     - 9.5 mV
     - ss_hot, 0
   * - iref headroom ≥ 450 mV
     - all
     - 678.9 mV
     - ss_cold, 0

Measured as a share of its limit, the tightest node is the steering switch at ss_hot and code 0, at 9.5 mV against 10 mV. The switch drop and the trim unit margin are judged for the MSB switch carrying its 8 µA into the gate line at every code. At code 0 that switch is off, and the figure is a bound, because the gate line is highest at code 0 and the switch has the least gate drive there. At code 32, where the MSB is on, the drop is 8.7 mV at ss_hot.

The M1 margin is smallest at ss_hot, where the threshold of the lv pmos has fallen with temperature and vdd is 1.08 V. It stays at 125 mV at code 63 against 60 mV. The sinks under the gate line keep at least 202 mV, and the iref pin keeps at least 679 mV of headroom.

Full-scale compliance
---------------------

At code 63 the hot output reaches 346.5 mV and the cascode margin falls to 54 mV at ss_hot. That margin is about the cascode threshold with body effect less the output voltage, which no sizing moves. At code 63 the cascode is therefore judged by the current change of one unit between the full-scale transducer voltages, 63.7 mV and 346.5 mV at 0.5775 mA, which must stay within 0.02 %. The estimate uses the method of the compliance row below, I·Rout = (gm/ID)₂ · VA₂ · VA₁ averaged over the two ends, at the code 63 operating point.

``sizing/fullscale.sp`` simulates one unit as drawn (M1 of 40 devices w = 20 µm, l = 4 µm, ng = 2, and both cascodes of 40 devices w = 20 µm, l = 2 µm, ng = 2) with its reference of 4 stacks, which is fed from an ideal 57.75 µA sink. The off cascode has its gate at vdd and its drain on the other output. ``sizing/fullscale.tcl`` writes the parameters from ``sizing/sizes.tcl`` and runs the deck in ``build/fullscale/<corner>``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ic at code 63 (mA)
     - I·Rout (V)
     - Cascode margin (mV)
     - Estimate (%)
     - Simulation (%)
   * - tt
     - 0.5781
     - 3716
     - 64
     - −0.0076
     - −0.0063
   * - ss_hot
     - 0.5775
     - 2151
     - 54
     - −0.0131
     - −0.0105
   * - ff_cold
     - 0.5802
     - 4290
     - 70
     - −0.0066
     - −0.0056
   * - ss_cold
     - 0.5774
     - 2524
     - 128
     - −0.0112
     - −0.0090

The estimate leaves out the body effect of the cascode, so it reads 18 % to 25 % high at every corner. The test ``sizing-fullscale-simulation`` holds the ratio of estimate to simulation at ss_hot within 0.65 to 1.35, which fails a factor of 2 either way and a swapped sign. At ss_hot the simulation put node X at 637.7 mV and the gate line at 430.2 mV, against 638 mV and 430 mV from the tables.

Attempts
--------

Six sizings were tried (``make attempts``). Each column is the worst over the four corners.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Per unit (µm)
     - M1 margin, codes 0 and 32 / 63 (mV)
     - Cascode margin, codes 0 and 32 (mV)
     - Full-scale compliance (%)
     - Compliance (%)
   * - 1
     - M1 2000/4, cascodes 2000/1
     - 365 / 344
     - 70
     - −0.0096
     - −0.0070
   * - 2
     - M1 1000/4, cascodes 1000/1
     - 258 / 229
     - 92
     - −0.0118
     - −0.0084
   * - 3
     - M1 600/4, cascodes 600/1
     - 150 / 113
     - 108
     - −0.0182
     - −0.0105
   * - 4
     - M1 800/4, cascodes 400/1
     - 156 / 120
     - 112
     - −0.0218
     - −0.0126
   * - 5
     - M1 1000/4, cascodes 1000/2
     - 209 / 178
     - 107
     - −0.0099
     - −0.0067
   * - 6 (drawn)
     - M1 800/4, cascodes 800/2
     - 161 / 125
     - 108
     - −0.0131
     - −0.0076

Attempt 6 meets every margin and the full-scale limit with two thirds of the gate area of attempt 5. Its predicted compliance is −0.0076 % at the worst corner against the target of 0.01 %, and −0.00501 % at tt, on the target of 0.005 % within the precision of the estimate. Attempt 1 misses the cascode margin at code 32, and attempt 4 misses the full-scale limit.

Currents and compliance
-----------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Ic at code 32 (mA)
     - Gate current (nA)
     - Ic shift, LSB shift (%)
     - I·Rout (V)
     - Predicted compliance (%)
   * - tt
     - 0.5008
     - 39.2
     - −0.078, +0.078
     - 4715
     - −0.0050
   * - ss_hot
     - 0.5000
     - 20.2
     - −0.040, +0.040
     - 3262
     - −0.0072
   * - ff_cold
     - 0.5028
     - 51.8
     - −0.104, +0.104
     - 5263
     - −0.0045
   * - ss_cold
     - 0.4999
     - 15.4
     - −0.031, +0.031
     - 3097
     - −0.0076

The gate current is the tunnelling current of the 19,520 µm² of M1 gate into the gate line. It is taken from the reference diode, so it lowers Ic and raises the trim LSB by the same share, far below the 10 % of the ic and trim_lsb rows. The compliance is predicted between 55.0 mV and 291.4 mV at code 32 without the body effect of the cascode, so it errs high. The test ``sizing-second-simulation`` simulates one unit with its reference at tt and code 32 in ngspice and finds node X at 612.5 mV, the gate line at 611.1 mV, a change of −0.0042 % and 6.37 nA of gate current in one unit (38.8 nA scaled to the bank), against 614 mV, 611 mV, −0.0050 % and 39.2 nA from the tables.

Drivers
-------

Each inverter drives the gate of one cascode group, 1,600 µm² of thin oxide or about 12 pF. Edges are estimated as the gate charge over the saturation current of the driver device at vdd/2, 1.3 ns to 3.4 ns over the corners. The make-before-break timing is left to the settle testbench. Six more inverters of n 1/0.13 and p 2/0.13 make the complements of the trim bits for the steering pairs.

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
   * - trim units (63) with dummies
     - 126 + 144
     - 17,621 for both nmos arrays
   * - input diode and main sink (368 fingers) with dummies
     - 736 + 362
     -
   * - switches, drivers and trim logic
     - 48
     - 1,335
   * - total
     - 3,046
     - 110,761

The area estimate uses the drawn stack (14.00 µm x 22.88 µm) and rule pitches for the nmos cells, without the wiring between blocks, so the stretch row of 30,000 µm² will not be met. The trim units and the fingers of the input diode and main sink are counted as two arrays, each near-square with a ring of dummy cells one cell deep. The 10 µm fingers cost area in the two gate tracks on each side of every pmos column.

Tables
------

``sizing/characterise.sp`` sweeps one 10 µm wide finger of each length in use (pmos 4, 2, 1 and 0.13 µm, nmos 1 and 0.13 µm, and the trim unit as two 1/6.5 devices in series) over Vgs at eight drain voltages and up to four source-bulk voltages, at the process and temperature of each corner. ``make tables`` runs it once a corner and writes ``sizing/tables/<corner>.tbl``, whose first line names the generator. The tables are committed, and the test ``sizing-tables-current`` checks that a fresh run of the tt corner gives the same file.
