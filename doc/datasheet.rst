Datasheet
=========

The bank sources a cold-output current Ic of 0.5 mA and a hot-output current of 5 Ic from six equal cascoded PMOS units, one of which feeds the cold output in each of six states. Over the six states of the DEM sequence the averaged hot/cold ratio is 5 whatever the mismatch of the units. A 6-bit trim code in the NMOS input mirror scales both outputs by about 0.49 % of Ic a step.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd
     - supply
     - 1.2 V (1.08 V to 1.32 V over the corners)
   * - vss
     - supply
     - ground, also the substrate tie of the NMOS array
   * - iref
     - input
     - 50 µA reference current into the NMOS input diode; the pin sits at least 450 mV below vdd
   * - trim[5:0]
     - input
     - trim code, offset binary, 32 nominal; Ic is (168 + code) / 200 of the mirror's 0.5 mA scale
   * - sel[5:0]
     - input
     - DEM state; sel[k] high puts unit k + 1 on out_cold and the other five on out_hot
   * - out_cold
     - output
     - Ic into the cold transducer (110 Ω, about 55 mV)
   * - out_hot
     - output
     - 5 Ic into the hot transducer (about 293 mV)

The logic inputs swing between vss and vdd. Exactly one sel bit is high in normal operation.

Operating point
---------------

At tt, trim code 32 and state 1 on the extracted bank (``signoff sim signoff/bank.toml dc --samples 0``, 2026-12-20): Ic 0.52135 mA and the hot current 2.6066 mA, iref at 341 mV (858.8 mV of headroom), the gate line at 604.6 mV, the X nodes of the units at 616.2 mV to 617.9 mV, and the outputs at 55.1 mV and 293.3 mV. An off cascode leaks 0.26 nA into out_hot and 0.47 nA into out_cold.

Rows of the specification
-------------------------

The table gives, for each row, the worst figure over the corners and samples of that row before extraction (the schematic, ``make schematic-benches``) and after extraction (``signoff run``), the margin of the worst figure after extraction to its nearest limit, in the row's unit, and the verdict. Magic extracted the bank with wire resistance and capacitance (the bank's own netlist from ``make rc``, described in the simulation cost document). Stretch rows are printed and gate nothing. The table is written by ``make datasheet`` from the values that the two runs leave in signoff's folders. Its first line names the run.

.. include:: datasheet_rows.rst
