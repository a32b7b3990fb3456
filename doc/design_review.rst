Design review
=============

The plan of the bank was reviewed against its specification before design work started. Each finding below has a failing case worked at the worst corner, the fix or the reason for none, and the test or run that covers it. Findings R11 to R15 came from a second review of the plan after the cascode gate was moved to vss. Where a finding is covered by work not yet built, the issue that builds it is named.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The trim DAC scales both outputs, so with 110 Ω and 112.2 Ω transducers the chopped ripple stays between 12.1 mV and 23.9 mV at every code.
     - high
     - The DAC trims the pair current. A trim that follows one transducer needs the chopping phase and is designed with the swap choppers.
     - open row ``trim:per_transducer``, the chopper release
   * - R2
     - A 0.16 µm wide DAC unit loses 2.5 % to the 4 nm width spread, so σ(DNL) at the MSB is about 0.25 LSB.
     - high
     - Units 1 µm wide of two 6.5 µm devices in series near gm/ID 12, each its own instance, with the W and L spreads in the sizing.
     - ``make sizing``: σ 1.37 % a unit and 4σ(DNL) 0.43 LSB at tt; rows dnl_high_mc and dnl_low_mc once the bank is built (issue 4)
   * - R3
     - A cascode bias line at ss_cold leaves no room for an NMOS sink, and the gm/ID 5 sinks under the gate line fall into triode.
     - high
     - Active cascode gate driven to vss, no bias line. M1 near gm/ID 7 to 9, sinks near gm/ID 10 to 15, node budget at every corner and code.
     - ``make sizing`` node table: at ss_cold and code 63 M1 keeps 150 mV, the sinks 251 mV, the cascode 67 mV
   * - R4
     - A one-fifth replica puts M1 in triode at tt.
     - medium
     - No replica. Vsd1 follows the cascode's own Vsg.
     - ``make sizing``: M1 margin at least 161 mV at code 0 and 88 mV at code 63
   * - R5
     - A gm/ID 5 input diode leaves about 0.1 V on the iref pin at ss_cold.
     - high
     - Input diode of 200 trim units near gm/ID 12 and the row iref_headroom.
     - ``make sizing``: at least 679 mV of headroom; row iref_headroom (issue 4)
   * - R6
     - A dc testbench that always simulates six states hides the skipped-state fault.
     - high
     - The testbench and the averaging take their states from one list.
     - issue 4
   * - R7
     - A mirror array with one cell for every position cannot draw the 2 % wider unit, so the fault fails LVS instead of the ratio row.
     - high
     - ``mirror_array`` takes a width per device at a common pitch.
     - issue 3, and the fault ``skipped_state_wide_unit``
   * - R8
     - A cascode shortened without keeping W/L changes the compliance by 0.017 % at most, inside the limit.
     - high
     - The fault keeps W/L and must reach twice the limit at one corner.
     - the fault ``short_cascode``. The generator must draw a cascode narrower than the column for it, which the unit cell does not do yet.
   * - R9
     - About 3 core-hours of benches at 1 s an operating point against 60 minutes on 2 cores.
     - high
     - Measure the cost on the first extracted cell, start runs from node sets and step through sweeps.
     - ``make cost``: 1.03 s a start from node sets and 0.37 s a sweep step for the bank, scaled from one stack; ``make offsets`` on the extracted unit array: 3.7 s to 4.6 s an operating point for the PMOS side alone, so the budget does not close (simulation cost document)
   * - R10
     - Gate area and a ring of whole dummy stacks put the bank near 55,000 to 65,000 µm².
     - low
     - Dummy ring one finger wide and an area estimate.
     - ``make sizing``: about 110,000 µm²; the drawn unit array alone takes 101,060 µm², so the stretch row of 30,000 µm² will be missed
   * - R11
     - 10 µm fingers give about 5,900 devices and 5 core-hours.
     - high
     - Measure the cost of an extracted point before the bank is drawn; revisit sizes before thinning benches.
     - ``make cost`` and ``make finger-width``: the model leaves its range above 10 µm (Vsg rises by 212 mV from 10 µm to 80 µm fingers), so the fingers stay at 10 µm and the bank holds about 3,026 devices. Node X is strapped over the stacks of each unit in ``unit_array``, whose extraction holds 1,720 devices and 31,889 resistors
   * - R12
     - A series resistor in the gate line turns the M1 gate current into an offset of several mV.
     - medium
     - No series resistor. The gate current is printed and carried in the ic and trim_lsb budgets.
     - ``make sizing``: 15 nA to 52 nA, which lowers Ic by 0.03 % to 0.10 %; test ``sizing-second-simulation`` against ngspice
   * - R13
     - At ss_cold and code 63 M1 keeps about 64 mV against the 100 mV target, and the DAC switch was given a saturation margin it cannot have.
     - medium
     - M1 target 60 mV at code 63; switch drop at most 10 mV.
     - ``make sizing``: M1 150 mV at ss_cold and code 63, switch drop at most 9 mV. The cascode margin at code 63 does not close (-12 mV at ss_hot after six sizings), and stays in the pending list for the full-scale ratio row.
   * - R14
     - An iref_headroom limit of 250 mV passes a pin that a cascoded source cannot drive.
     - medium
     - Limit of 450 mV.
     - ``make sizing`` (679 mV at worst); row iref_headroom (issue 4)
   * - R15
     - Inverters that cross at mid-rail leave both cascodes off for most of an edge, and the gate line needs about 8 µs to settle.
     - low
     - Make-before-break drive, checked by the settle testbench.
     - the settle testbench of a later issue; ``make sizing`` gives edges of 1.3 ns to 3.4 ns
