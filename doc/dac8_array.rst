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

Static testbench
----------------

The static testbench (``benches/static.sp``) measures the 19 source currents of the extracted array in one operating point. VB comes from four extracted unit cells in diode connection fed by 16 uA, and VCAS from a long sg13_hv_pmos diode fed by 4 uA, as in the zout testbench, until the bias mirror replaces both. Every source net is held at 1.3 V, the switch-node voltage of the sizing, by a source of its own. The post script ``pocketarray.measure.static`` builds the output of all 256 codes from the 19 currents (code k turns on U1 to U(k >> 4) and the binary sources of its low four bits), and takes INL against the end-point line and DNL, both in LSB of that line. It prints inl_lsb, dnl_lsb, the LSB current and pass, which is 1 where both lie within the limits of rows inl and dnl of the specification. The limits are read from the locked limits file.

The deck asks ngspice for the KLU solver. With the default Sparse 1.3 solver one operating point of the extracted array at the fast corner took 20 s, nearly all of it in matrix factorisation, against 0.6 s with KLU, and the currents of both agree to 1e-8.

.. list-table:: Worst of 30 mismatch samples at each corner, ``signoff sim signoff/dac8.toml static`` at commit fcb8250
   :header-rows: 1

   * - corner
     - worst INL
     - worst DNL
     - LSB current
   * - tt
     - 0.261 LSB
     - 0.150 LSB
     - 3.957 to 4.034 uA
   * - slow
     - 0.236 LSB
     - 0.133 LSB
     - 3.962 to 4.031 uA
   * - fast
     - 0.296 LSB
     - 0.173 LSB
     - 3.949 to 4.039 uA

Both limits are 0.5 LSB, so the margin is 0.20 LSB in INL and 0.33 LSB in DNL, and every one of the 90 samples passes (yield 1). The spread of the LSB current is set by the four reference units. Its sigma at tt is 0.54 % (0.0215 uA), against the 0.52 % that the predicted unit sigma of 1.036 % gives for the mean of four units (see Unit-cell sizing).

The same bench was run once outside CI at the crossings of the specification's ranges (``signoff sim signoff/crossings.toml static`` at commit f5ca5d4), 30 samples at each. Every crossing met both limits. The worst figures were 0.296 LSB of INL and 0.173 LSB of DNL at ff, -40 C and 3.63 V with wcs passives, which is the fast corner with other passives, and the passives do not enter an operating point.

.. list-table:: Worst of 30 mismatch samples at the crossings, extracted dac8_array
   :header-rows: 1

   * - crossing
     - worst INL
     - worst DNL
   * - ss, -40 C, 2.97 V
     - 0.284 LSB
     - 0.165 LSB
   * - ff, 85 C, 2.97 V
     - 0.245 LSB
     - 0.139 LSB
   * - ss, -40 C, 3.63 V / 1.08 V
     - 0.284 LSB
     - 0.165 LSB
   * - ff, 85 C, 2.97 V / 1.32 V
     - 0.245 LSB
     - 0.139 LSB
   * - ss, 85 C, bcs passives
     - 0.236 LSB
     - 0.133 LSB
   * - ff, -40 C, wcs passives
     - 0.296 LSB
     - 0.173 LSB
   * - sf, 27 C, 3.3 V
     - 0.263 LSB
     - 0.151 LSB
   * - fs, 27 C, 3.3 V
     - 0.258 LSB
     - 0.148 LSB

The source nets sit at a fixed 1.3 V in this bench. A unary channel puts its switch node nearer 1.55 V at full scale (Design review, R10), so the figures will be taken again with the switch-node voltage of the channel once the channel exists.

The planted fault ``tests/faults/doubled_quad.patch`` draws the bottom-left quad of U8 (rows 1 and 2, columns 1 and 2, the dummy ring being row and column 0) as a second cell, unit_cell_wide, with Mcs and Mcas at 2.06 um, in the layout generator and the schematic alike. The doubled W does not fit the unit row, so every unit of the fault copy is drawn in the taller frame and the row pitch grows from 3.59 um to 4.62 um. LVS of the fault copy still matches. The wide units carry 1.93 times the unit current rather than 2, because of the width dependence of the kit model, so U8 carries about 19.7 units and the DNL at the step from 127 to 128 reads 3.64 LSB at tt without mismatch (``signoff sim signoff/dac8.toml static --corner tt --samples 0`` in a copy of commit 9d00714 with the patch applied). In the sign-off run at commit f5ca5d4 it read 3.32 to 3.84 LSB over the 90 samples and was caught by spec:dnl.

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
   * - static testbench (``benches/static.sp``, ``pocketarray.measure.static``)
     - INL and DNL of all 256 codes from the 19 extracted source currents, 30 mismatch samples at each corner (spec rows inl and dnl, stretch row yield)
   * - ``tests/test_static_bench.py``
     - INL and DNL of current sets worked out by hand, pass just inside and just past each limit, and missing, repeated or garbled currents
   * - ``tests/test_dac8_array.py``
     - size worked out by hand, labels and unit origins against the map, Metal4 pins, the track count limit, schematic ports and drain counts

The gradient bench printed inl_lsb = 0.0568 in the sign-off run of ``make test`` at commit ca211de. The planted faults of this block are the row-sequential map (``tests/faults/row_sequential.patch``, read 0.542 LSB, caught by inl_gradient), a missing ptap ring (``tests/faults/missing_ring.patch``, caught by ``make check-layout`` with "guard ring open: ptap") and the doubled quad of the static testbench above (caught by dnl).

Known limits of the checks:

- The gradient bench compares unit counts. Two sources with the same count whose labels were swapped against their wiring would pass it, and LVS cannot see such a swap either, because all units are alike. The labels and the wiring come from one grid in one generator loop.
- The layout check judges the rings on Activ, pSD and NWell. Their contacts and Metal1 are left to DRC and LVS.
- The layout check finds units only as instances of unit_cell. In the doubled_quad fault copy, whose four wide units are instances of unit_cell_wide, it stops with "no single offset places a unit_cell instance at every active label", so that copy cannot serve a layout-check fault. The check is not run on fault copies whose fault is caught by a spec row.
