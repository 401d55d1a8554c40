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

The static testbench (``benches/static.sp``) measures the 19 source currents of the extracted array in one operating point. VB and VCAS come from the extracted bias cell fed by an ideal 16 uA into IREF (note Bias). The same run holds a unary channel at full scale, 16 extracted units into the extracted switch_pair with OUTP at 0.255 V, as in the zout testbench, and every source net is held at that channel's switch node (sw_v) by a zero-volt source behind a unity-gain buffer of it. Switch widths scale with the channel current, so every channel's switch node sits at that voltage. Until commit c120b36 four units in diode connection at 16 uA and a long PMOS diode at 4 uA stood in for the bias, and every source net was held at 1.3 V. The post script ``pocketarray.measure.static`` builds the output of all 256 codes from the 19 currents (code k turns on U1 to U(k >> 4) and the binary sources of its low four bits), and takes INL against the end-point line and DNL, both in LSB of that line. It prints inl_lsb, dnl_lsb, the LSB current and pass, which is 1 where both lie within the limits of rows inl and dnl of the specification. The limits are read from the locked limits file.

The deck asks ngspice for the KLU solver. With the default Sparse 1.3 solver one operating point of the extracted array at the fast corner took 20 s, nearly all of it in matrix factorisation, against 0.6 s with KLU, and the currents of both agree to 1e-8.

.. list-table:: Worst of 30 mismatch samples at each corner, ``signoff sim signoff/dac8.toml static``
   :header-rows: 1

   * - corner
     - worst INL, bias cell (commit c120b36)
     - worst DNL, bias cell
     - LSB current, bias cell
     - worst INL / DNL, stand-in bias at 1.3 V (commit fcb8250)
   * - tt
     - 0.238 LSB
     - 0.196 LSB
     - 3.952 to 4.184 uA
     - 0.261 / 0.150 LSB
   * - slow
     - 0.220 LSB
     - 0.181 LSB
     - 3.930 to 4.133 uA
     - 0.236 / 0.133 LSB
   * - fast
     - 0.262 LSB
     - 0.218 LSB
     - 3.978 to 4.247 uA
     - 0.296 / 0.173 LSB

Both limits are 0.5 LSB, so with the bias cell the margin is 0.24 LSB in INL and 0.28 LSB in DNL, and every one of the 90 samples passes (yield 1). INL fell by 0.02 to 0.03 LSB and DNL rose by about 0.05 LSB at every corner. The run also changed the source length from 1.83 to 1.82 um and the drain voltage from 1.3 V to the switch node, and the mismatch draws of the extracted array are new with the new layout, so the shift is not the bias alone. The LSB current now spreads with a sigma of 1.4 % at tt (0.057 uA), against 0.54 % with the stand-in, because the mirror fingers and the VCAS diode of the bias cell draw mismatch too. That spread is a gain error of the whole DAC and moves neither INL nor DNL, which are taken against the end-point line.

The locked yield row averages the pass figure over the same 30 samples that the inl and dnl rows already hold one by one, so it reads 1 whenever they pass, and 30 passes bound the yield only above about 0.90. A stretch row of our own, yield_1000, runs the static bench on 1000 mismatch samples at tt. With no failure in 1000 the yield is above 0.997 at 95 % confidence. ``signoff sim signoff/dac8.toml static --corner tt --samples 1000`` at commit ec66d72 passed all 1000, with the worst INL at 0.303 LSB and the worst DNL at 0.228 LSB. It took 16 min 11 s on 8 cores, which a CI run shared at the same time. The row is printed and gates nothing, like the locked one.

The same bench was run once outside CI at the crossings of the specification's ranges, 30 samples at each, with the bias cell at commit c120b36 (``signoff sim signoff/crossings.toml static``) and with the stand-in bias at 1.3 V at commit f5ca5d4. Every crossing met both limits both times. With the bias cell the worst figures were 0.262 LSB of INL and 0.218 LSB of DNL at ff, -40 C and 3.63 V with wcs passives, which is the fast corner with other passives, and the passives do not enter an operating point.

.. list-table:: Worst of 30 mismatch samples at the crossings, extracted dac8_array
   :header-rows: 1

   * - crossing
     - worst INL, bias cell
     - worst DNL, bias cell
     - worst INL / DNL, stand-in at 1.3 V
   * - ss, -40 C, 2.97 V
     - 0.254 LSB
     - 0.211 LSB
     - 0.284 / 0.165 LSB
   * - ff, 85 C, 2.97 V
     - 0.226 LSB
     - 0.187 LSB
     - 0.245 / 0.139 LSB
   * - ss, -40 C, 3.63 V / 1.08 V
     - 0.254 LSB
     - 0.210 LSB
     - 0.284 / 0.165 LSB
   * - ff, 85 C, 2.97 V / 1.32 V
     - 0.226 LSB
     - 0.187 LSB
     - 0.245 / 0.139 LSB
   * - ss, 85 C, bcs passives
     - 0.220 LSB
     - 0.181 LSB
     - 0.236 / 0.133 LSB
   * - ff, -40 C, wcs passives
     - 0.262 LSB
     - 0.218 LSB
     - 0.296 / 0.173 LSB
   * - sf, 27 C, 3.3 V
     - 0.239 LSB
     - 0.198 LSB
     - 0.263 / 0.151 LSB
   * - fs, 27 C, 3.3 V
     - 0.236 LSB
     - 0.195 LSB
     - 0.258 / 0.148 LSB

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
