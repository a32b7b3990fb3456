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
