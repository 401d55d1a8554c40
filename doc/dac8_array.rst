Current-source array
====================

dac8_array holds the 256 active unit cells of dac8 and their dummy ring as 18 x 18 unit cells, abutted on the unit pitch of 3.51 um by 3.59 um. The source name of every site comes from the committed unit map ``designs/dac8_map.txt``, which ``pocketarray.sequence`` generates (see the switching order and gradient study). The layout generator ``pocketarray/cells/dac8_array.py`` and the schematic template ``templates/dac8_array.spice.j2`` both read that table and nothing else of the map.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - use
   * - VDDA
     - Metal1, NWell tie ring
     - sources of Mcs, NWell, dummy drains
   * - VSS
     - Metal1, ptap ring
     - substrate tie
   * - VB, VCAS
     - Metal2 straps at the left edge, inside the tie ring
     - gates of Mcs and Mcas in every row
   * - U1 to U15, B3 to B0
     - Metal4 bus ends below the rings
     - the 19 source nets, one bus each

Layout
------

- Units abut in rows, so their VB, VCAS and VDDA rails run through each row. The unit's ntap strip gives a tie row under every unit row.
- Each unit's drain strip on Metal2 drops through a via2 onto the Metal3 track of its source net in that row. A row has seven track slots at a 500 nm pitch. Source nets use at most six of them, and the top slot is kept for a VDDA strap. The generator counts the nets of every row and stops with an error past six. The committed map puts 4 nets on most rows, 5 on one and 6 on the row through the B1 and B0 units.
- A Metal4 bus for each of the 19 source nets runs down over the array, picking up its net's row tracks through via3, and ends in its pin below the rings. The buses are spread evenly over the array width, about 3.3 um apart.
- Dummy and spare units are drawn like every other unit. Their drain strips go through a via1 to the VDDA rail of their own tie strip.
- The VB and VCAS rails of every row run out on Metal1 to two Metal2 straps left of the array. The VDDA rails run out on both sides into the tie ring.
- An ntap ring to VDDA sits 1.4 um outside the units, inside the common NWell and ThickGateOx, which reach 0.62 um past it. A ptap ring to VSS sits 1 um outside the well. Both rings are drawn by ``pocketarray/primitives/guard_ring.py`` with klayout.db, 0.52 um wide, with one row of contacts.
- A label with the site's source name is written on TEXT (63/0) at the centre of every unit. The gradient bench reads the map back from these labels.

The generator prints the size of the array with its rings: 71.36 um wide and 72.80 um tall, 5,195 um2 (``make test`` at commit ca211de). That is taller than the 36 um of the area plan in the architecture (Layout technique), because the unit pitch came out at 3.59 um in y once the unit cell carried its own tie strip and two gate rails. The width is close to the plan's 70 um.

Checks
------

.. list-table::
   :header-rows: 1

   * - check
     - what it covers
   * - sign-off drc, lvs, pex
     - dac8_array clean in DRC, 648 devices and 23 ports matched in LVS, extracted for the benches
   * - gradient bench (``pocketarray.measure.gradient``)
     - reads the labels of the built layout, counts the cascodes on each source net of the extracted netlist, and prints the worst INL of the gradient model on the drawn map (spec row inl_gradient)
   * - ``make check-layout`` (``pocketarray.check.layout``)
     - every one of the 68 dummy sites holds a unit cell, and the ntap and ptap rings are closed
   * - ``tests/test_dac8_array.py``
     - size worked out by hand, labels and unit origins against the map, Metal4 pins, the track count limit, schematic ports and drain counts

The gradient bench printed inl_lsb = 0.0568 in the sign-off run of ``make test`` at commit ca211de. The planted faults of this block are the row-sequential map (``tests/faults/row_sequential.patch``, read 0.542 LSB, caught by inl_gradient) and a missing ptap ring (``tests/faults/missing_ring.patch``, caught by ``make check-layout`` with "guard ring open: ptap").

Known limits of the checks:

- The gradient bench compares unit counts. Two sources with the same count whose labels were swapped against their wiring would pass it, and LVS cannot see such a swap either, because all units are alike. The labels and the wiring come from one grid in one generator loop.
- The layout check judges the rings on Activ, pSD and NWell. Their contacts and Metal1 are left to DRC and LVS.
