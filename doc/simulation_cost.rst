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

The benches solve one operating point a DEM state or trim code from node sets (see the verification document), so their cost is the number of points times the seconds a point. On the schematic a point takes 26 to 32 Newton iterations and 0.08 s to 0.11 s at every corner, and the four benches before extraction took 1 min 48 s on 8 cores and 11 min 47 s of processor time (``make schematic-benches``, 2026-12-19). About 6 minutes on 2 cores.

After extraction the seconds a point follow from the unit array, 3.7 s to 4.6 s for its 1,720 devices with KLU and node sets. The bank adds the NMOS mirror and DAC, which the sizing estimate puts at 1,368 devices with their dummies, so the bank holds about 3,050 devices. Scaled by the device count, a point of the extracted bank takes about 7 s, and a sweep step about a tenth of that, as on the schematic (0.53 s to 0.62 s for 61 steps against 0.08 s to 0.11 s a point).

.. list-table::
   :header-rows: 1

   * - Bench after extraction
     - Runs
     - Points a run
     - Estimate (core-seconds)
   * - dc
     - 124
     - 14
     - 12,150
   * - fullscale
     - 4
     - 14
     - 390
   * - trim
     - 44
     - 64
     - 19,710
   * - sweep
     - 4
     - 12 points and 366 sweep steps
     - 1,360
   * - total
     -
     -
     - 33,610

The estimate is about 9.3 core-hours for the extracted benches alone, 70 minutes on 8 cores and 4.7 hours on 2, to which the benches before extraction (12 core-minutes), signoff's DRC, LVS and extraction (about 5 minutes, most of it the extraction of the unit array and the bank), the tcltest suite (2 minutes) and the three simulated faults (issue 9) are added. The whole CI would take about 1 hour 20 minutes on 8 cores and about 5 hours on 2, against 60 minutes. The budget does not close on either machine.

The lever is the seconds a point of the extracted netlist, that is the simulated device count and the resistors of the routing, and not the samples, corners or rows. About 760 of the 3,050 devices are dummies with every terminal on a rail (256 drawn in the unit array and about 506 estimated for the NMOS arrays), and a layout with fewer dummy fingers would shed some of them. The trim bench holds 60 % of the cost, and its 40 samples at tt are bound by the dnl_high_mc, dnl_low_mc and monotonic_mc rows. These figures are estimates until the bank is extracted (issue 8), which measures the seconds a point at every corner.
