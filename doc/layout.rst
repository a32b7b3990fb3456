Layout
======

The layouts are drawn by Magic Tcl generators in ``lib/`` (namespace ``prim``). Each primitive has ``NAME_defaults``, ``NAME_check`` and ``NAME_draw``, as the kit's own device generators do, so one procedure serves a batch build (``layout/CELL.tcl``, run by ``make``) and an interactive Magic session. Every built cell has an xschem symbol and schematic of the same name in ``xschem/``.

Unit cell
---------

``unit_cell`` is one diffusion column holding the mirror device M1 in its two end fingers and zero, one or two cascodes in the middle. With no cascode it is a plain device whose drain is named ``d``. Every port has a Metal2 pin over the full height of the column, so an array can meet each of them with a horizontal bus at any height.

.. list-table::
   :header-rows: 1

   * - Port
     - Pin
   * - s
     - Metal2 straps, tied to the tap strips at both ends of the column
   * - x (d without cascodes)
     - the middle Metal2 strap
   * - g
     - Metal2 over the left outer gate track
   * - ga, gb
     - Metal2 over the left and the right inner gate track
   * - da, db
     - Metal2 stubs between the straps, one via row on the lone drain row

Each tap strip has a contact every 5 µm and no more. A full row of contacts gave about 200 more resistors a stack in the extracted unit array, because Magic's resistance extraction makes a branch of every contact between the well and Metal1. With the sparse taps the extracted unit array fell from 77,774 to 31,571 resistors and its extraction from 527 s to 154 s (``signoff run`` of the array alone, 2026-12-19).

Mirror array
------------

``mirror_array`` places one cell (the ``unit_cell`` stack, or a plain device drawn as a ``unit_cell`` without cascodes) at every position of a pattern, surrounds the pattern with a ring of dummies, routes every port and draws a guard ring around it all.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
   * - cell
     - ``unit_cell`` parameters of every position
   * - pattern
     - rows from the top, each a list of device names; ``-`` is a spare position, drawn as a dummy
   * - widths
     - W per device where it differs from the cell's; the cell keeps its centre in its column
   * - pitch
     - column pitch in µm, by default that of the widest cell
   * - nets
     - for every device, the net of every port of the cell
   * - rail
     - the net of dummies, guard ring and supply mesh (vdd for pmos, vss for nmos by default)
   * - wide
     - nets that carry the array current out: a spine in every column and a Metal5 bar below the ring
   * - internal
     - nets that get a plain label instead of a port
   * - joins
     - nets routed apart that meet another net only at its port
   * - tolerance
     - largest distance of a device centroid from the array centre, in grid steps (0.01)

A pattern whose device centroid lies further than the tolerance from the array centre is refused. ``prim::common_centroid`` builds point-symmetric patterns: the devices named as centre devices take the innermost position pairs, spares take the outermost, and the other devices are dealt row by row over the upper half, each row starting one device later than the row above, before the upper half is mirrored onto the lower one. An odd count takes the centre position of an odd grid, and two odd counts are refused.

The ring of dummies is one finger wide. The left and right sides are columns of dummy stacks of the cell's own geometry, and the top and bottom are rows of one-finger dummies, one for each column, corners included. Every terminal of a dummy is on the rail.

Every row of cells has a horizontal Metal3 bus for each net met in the array, and a 2 µm Metal3 band of the rail in its middle, which runs into the guard ring at both ends. Each pin meets its own bus, or the band, with a Via2 row. Metal4 spines join the buses of a net from row to row and carry it to the bottom edge of the cell. The rail reaches the band through a via stack on every column edge of every row up to a TopMetal1 stripe over the row. TopMetal2 stripes run down every column to a TopMetal2 bar along the top edge, which holds the rail port.

Unit array
----------

``unit_array`` is the PMOS side of the bank, built from ``layout/unit_array.tcl`` with the sizes of ``sizing/sizes.tcl``: six units of 40 stacks and the reference of 4 stacks on a grid of 14 rows of 18 columns, at a pitch of 14.4 µm, which leaves room for a unit drawn 2 % wider. The reference takes the middle 2 x 2 positions and the 8 spares the corners. Every unit has 3 positions in every full row, and every centroid lies on the array centre.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - vdd
     - TopMetal2 bar on the top edge
     - supply, n-well and guard ring
   * - line
     - Metal4 spine, bottom edge
     - gate line; the reference drains meet it here
   * - cold, hot
     - Metal5 bars below the ring
     - the outputs
   * - ga1 … ga6, gb1 … gb6
     - Metal4 spines, bottom edge
     - gates of the cold and the hot cascode of each unit
   * - vss
     - Metal4 spine, bottom edge
     - gate of the reference's active cascode

The reference has its cold cascode on (gate at vss) and its hot cascode off (gate at vdd), so both cascodes see the current density of the units. Its drains leave on a net of their own, which meets the gate line only at the ``line`` port. In the first layout the 50 µA of the reference flowed through the buses where the gates tap the line, the line then spread over 2.4 mV, and the extracted units stood up to 0.062 % apart. The node X of each unit is strapped over its 40 stacks and carries the plain label ``x1`` … ``x6`` (``xr`` for the reference). The schematic holds each unit as one ``unit_cell`` with m = 40, and the reference with m = 4.

The drawn array measures 290.5 µm by 347.9 µm (101,060 µm²) and holds 1,720 transistors: 1,464 in the stacks, 216 in the dummy stacks and 40 one-finger dummies.

Unit offsets
~~~~~~~~~~~~

``make offsets`` runs ``bench/unit_offsets.tcl`` on the extracted array. The reference takes an ideal 50 µA, the outputs are held at the transducer voltages of the nominal point (55.1 mV and 293.3 mV) and every unit in turn is the only one on the hot output, from node sets on the gate line and the X nodes. The offset of a unit is its current against the mean of the other five. The bench was checked against a hand calculation: a 0.5 Ω resistor in the supply of unit 3 of the schematic moved it by -0.1900 %, where -gm R / (1 + gm R) with the gm/ID of the sizing tables gives -0.1901 %.

At tt on the netlist of ``signoff run`` (Magic, ``parasitics = "rc"``, 31,889 resistors, 2026-12-19):

.. list-table::
   :header-rows: 1

   * - Unit
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
   * - Current (µA)
     - 500.7104
     - 500.7120
     - 500.7119
     - 500.7125
     - 500.7106
     - 500.7092
   * - Offset (%)
     - -0.0002
     - +0.0002
     - +0.0002
     - +0.0003
     - -0.0001
     - -0.0005

The worst unit is 0.0005 % off against the ±0.1 % of the unit_offset rows. The bench runs at tt only, and the rows will be judged on the bank at every corner.

Matched pair
------------

``matched_pair`` holds two devices A and B interdigitated ABBA (repeated for more fingers) on one diffusion strip, with dummy gates at both ends on islands of their own, tied to the body net ``b``. Its ports are ``ga``, ``gb``, ``da``, ``db``, the common source ``s`` and ``b``. Three sizes are built and signed off: ``matched_pair`` (pmos, 4/1, 2 fingers a device), ``matched_pair_nmos`` (nmos, 2/0.5, 4 fingers, 2 dummies a side) and ``matched_pair_wide`` (pmos, 10/0.13, 8 fingers).

The end dummies stand 0.21 µm apart from the strip, because a dummy sharing the end diffusion would put a drain of A on a dummy terminal. The outer fingers of A therefore see a diffusion edge where the fingers of B see a gate, and A has one drain region more than B. The lv models have no stress parameters, so the simulation does not show this.

Guard rings
-----------

``guard_ring`` draws a closed loop of ntap or ptap diffusion with a contact row and Metal1. The stand-alone cells ``guard_ring`` and ``guard_ring_ptap`` are built and checked by ``make lvs-taps`` and ``make check-rings``, and are no longer cells of signoff's library, because ``unit_array`` (ntap) and ``mirror_array`` (ptap) hold each ring type and pass drc, lvs and pex.

Layout check
------------

``check/rings.py`` runs in KLayout Python on a built GDS and reads nothing else. ``make check-rings`` runs it on every cell with the number of mirror arrays and guard rings the cell must hold, which the Makefile gives.

Gates are GatPoly over Activ. KLayout's netlist extraction joins diffusion, contacts and every metal and via, a rail net is one that touches tap diffusion, and a gate is a dummy when its poly and its source and drain lie on rail nets. Gate islands inside one ring hole and at most 10 µm apart form a cluster, and a cluster with an active gate over two columns and two rows or more is a mirror array. Columns and rows come from the island extents, and each of the eight grid neighbours of an active island must be occupied. A guard ring is a tap polygon with one hole whose Metal1 closes a loop over it and whose contacts lie at most 0.40 µm apart along each side (Magic leaves 0.18 µm between cuts and 0.52 µm where one is missing), with at most 0.55 µm around a corner. The array must lie inside the hole.

It fails on a missing, empty or unreadable GDS, on a file with no or several top cells, on a count of arrays or rings other than the expected one, and on a crash. Its faults are the ``[[fault]]`` entries ``deleted_dummy`` (the fourth dummy of the top ring row not drawn) and ``deleted_ring_segment`` (the left side of every ntap ring not drawn) in ``signoff/bank.toml``, both caught by ``make check-rings``.

The check only tests that a grid position is occupied, so a one-finger dummy in place of a stack passes, and any rail net counts, not only the array's own. A cluster without an active device is not an array. A ring that is not a rectangle is checked for contacts by merging them within 0.40 µm in every direction, which misses a lone missing corner contact there.
