Simulation cost
===============

The benches run on the extracted bank at four corners and on up to 40 mismatch samples, before and after extraction, and CI has 2 cores and 60 minutes for everything. The cost of one operating point is therefore measured on the extracted unit cell and scaled to the bank. ``make cost`` extracts ``unit_cell`` with ``signoff extract`` (Magic, ``parasitics = "rc"``), builds decks from that netlist in ``build/cost`` and times them in ngspice with one thread at the tolerance of the dc bench (reltol 1e-6) and at tt. The figures below come from ``make cost`` on 2026-12-19 on this project's machine, one ngspice thread a run. Repeated runs differ by about 15 %.

Extracted unit cell
-------------------

One stack extracts to 6 devices, 23 nodes, 23 resistors and 50 capacitors. The wire resistance splits every source, drain and strap into several nodes, so parallel fingers are no longer merged and the device count of the extracted bank equals its finger count.

Measured points
---------------

.. list-table::
   :header-rows: 1

   * - Deck
     - Devices
     - Time a point
     - Per device
   * - one stack, diode-connected, cold start
     - 6
     - 6.3 ms
     -
   * - pmos array of 244 stacks (reference and six units in one state), cold start
     - 1,464
     - 1,779 ms
     - 1.22 ms
   * - the same array started from node sets
     - 1,464
     - 489 ms
     - 0.33 ms
   * - the same array, one step of a DC sweep of the cold output
     - 1,464
     - 175 ms
     - 0.12 ms

A cold start needs gmin stepping and about 140 Newton iterations. Node sets for the gate line and the X nodes, taken from the sizing operating point, cut that to 7 iterations, and a sweep step starts from the point before. The time grows a little faster than the device count (exponent 1.03 between one stack and the array), and the bank of about 3,026 devices is scaled with that exponent: 3.75 s for a cold start, 1.03 s from node sets and 0.37 s for a sweep step.

Extracted unit array
--------------------

The first drawn array gave the cost directly. ``unit_array`` extracts to 1,720 devices, 31,889 resistors and 29.5 pF of wiring capacitance (``signoff run``, 2026-12-19), about 18 resistors a device where one stack alone has 4. The array routing adds them: buses, spines and the supply mesh connect every stack, and every terminal of the 256 dummies and the body of every device sit on the supply net. Before the tap strips were given sparse contacts (see the layout document) the same array held 77,774 resistors.

.. list-table::
   :header-rows: 1

   * - Step (unit array, tt, one thread)
     - Time
   * - signoff drc, lvs, pex of the array in one ``signoff run``
     - 50 s, 34 s, 147 s
   * - one operating point from node sets on the gate line and the X nodes, KLU, reltol 1e-6
     - 3.7 s to 4.6 s (mean of 6 in each of two runs of ``make offsets``)
   * - the same with 77,774 resistors
     - 11.4 s to 13.2 s
   * - the same without node sets, Sparse 1.3
     - gmin stepping, not finished after 5 minutes

A point on the extracted PMOS side alone therefore costs 4 to 5 times the 1.03 s that ``make cost`` scaled to the whole bank from one stack. Without node sets the operating point does not converge in reasonable time, and without ``rshunt`` the substrate node of the stand-alone array floats (the bank ties it through its ptap ring). ``bench/unit_offsets.tcl`` therefore uses KLU, node sets and ``rshunt``.

CI budget
---------

Each run is one start and then sweep steps. Every bench runs before and after extraction.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Points a run
     - Cold start (s)
     - Start from node sets (s)
   * - dc
     - 124
     - 24
     - 3,030
     - 2,355
   * - trim
     - 44
     - 64
     - 2,371
     - 2,132
   * - sweep
     - 4
     - 366
     - 1,105
     - 1,083
   * - psrr
     - 4
     - 1
     - 30
     - 8
   * - total, core-seconds
     -
     -
     - 6,536
     - 5,578
   * - on 2 cores
     -
     -
     - 54.5 min
     - 46.5 min

The settle transients, the faults and signoff's own DRC, LVS and extraction come on top, so the budget of 60 minutes on 2 cores does not close at the counts of the plan. The measurement answers review finding R9: the seconds an operating point are about four times lower than the plan's probe of 1,080 devices (1.6 s) once a run starts from node sets, but the finger width of 10 µm that the model range demands (see the sizing document) triples the device count that the plan assumed. The benches must therefore carry node sets from the sizing operating point and step through the states of a run as a continuation, and the point counts are settled with the bank's benches. Sizes with fewer fingers lose compliance and M1 margin (attempts 3 and 4 of the sizing document).

The table above is the estimate of ``make cost``. With the measured 4 s an operating point of the extracted unit array, the state and code points of the benches after extraction (1,488 of dc, 48 of fullscale and 2,816 of trim) take about 17,400 core-seconds for the PMOS side alone, 2.4 hours on 2 cores and 36 minutes on 8, before the NMOS array, which the trim bench needs, is added. The budget fails by a factor of 3 or more on 2 cores. The lever is the extracted netlist of the array: its dummies (256 of the 1,720 devices, every terminal on the supply net) and the resistors that the routing adds. The CI time of the whole design is settled when the bank is drawn.
