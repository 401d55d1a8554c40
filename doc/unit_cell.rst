Unit cell
=========

The unit cell of dac8 is a cascode PMOS current source. The source transistor Mcs and the cascode Mcas are both sg13_hv_pmos, drawn by the kit's pmosHV PCell and stacked in one active strip along x, so that the drain diffusion of Mcs is the source diffusion of Mcas. An ntap1 strip to VDDA runs along the bottom edge. Abutted units therefore form tie rows through the array, and every P+ active lies well within the 20 um of LU.a.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - use
   * - D
     - Metal2, vertical strip over the cell
     - drain of Mcas, taken to one of the source-net tracks of the array
   * - VB
     - Metal1 rail along the cell
     - gate of Mcs
   * - VCAS
     - Metal1 rail along the cell
     - gate of Mcas
   * - VDDA
     - Metal1 rail on the ntap strip
     - source of Mcs, NWell and bodies

The rails run the full width of the cell, so units placed side by side join their VB, VCAS and VDDA. The drain strip stops 105 nm short of the top and bottom edges, so drains of units in one column stay apart. NWell and ThickGateOx cover the whole cell and reach 620 nm past the ntap, as NW.e1 asks of a lone cell. The cell pitch is 3.51 um by 3.59 um, which leaves room for seven Metal3 tracks over each row.

Sizing
------

The W and L of Mcs and Mcas come from the sizing code, which reads the kit's mismatch constants and solves the gate area for the sigma that 8-bit INL needs. The method and its figures are given in the note Unit-cell sizing, together with the comparison of the predicted sigma with a Monte Carlo run of the unit cell.

Output impedance
----------------

The zout testbench (``benches/zout.sp``) mirrors an ideal 4 uA into the extracted unit cell through a second unit in diode connection, whose VB is taken from its own drain. VCAS comes from a long sg13_hv_pmos diode fed with 4 uA. The drain of the cell under test is held at 1.3 V, near the switch node, and stepped by 0.1 V each way. zout_ohm is the voltage step over the change of drain current. The bench also prints the unit current, which lies within 0.02 % of 4 uA at every corner.

.. list-table:: zout at the three sign-off corners, commit ed4cb8e, ``CI=true HOME=$(mktemp -d) bash .ci/run``
   :header-rows: 1

   * - corner
     - unit current
     - zout
     - with the cascode shorted
   * - tt
     - 4.0005 uA
     - 1.81 Gohm
     - 77.9 Mohm
   * - slow
     - 4.0003 uA
     - 1.33 Gohm
     - 63.2 Mohm
   * - fast
     - 4.0007 uA
     - 1.84 Gohm
     - 88.4 Mohm

The limit is 100 Mohm. The planted fault (``tests/faults/cascode_short.patch``) joins the drain of Mcas to its source in the layout generator and the schematic alike, so LVS still matches and only the testbench sees it. The cell then falls to the output resistance of Mcs alone, under the limit at every corner.

The tt figure was compared once with a hand calculation from the operating point of the schematic (``make design-zout_hand`` at commit b1056aa). With gm = 25.3 uS and gmb = 8.2 uS for Mcas, ro = 2.21 Mohm for Mcas and ro = 24.2 Mohm for Mcs, the bare gm ro^2 product gives 1.35 Gohm, and the full expression ro1 + ro2 + (gm + gmb) ro2 ro1 gives 1.817 Gohm. The bench gives 1.815 Gohm on the same schematic, so the two agree within 0.2 %. The body effect of the cascode, whose source sits about 0.9 V below its NWell, makes up most of the gap between the bare product and the bench.

Crossings
---------

The zout bench was also run once outside CI at the crossings of the specification's ranges, with ``signoff sim signoff/crossings.toml zout`` on the extracted cell at commit 1ab760e. The least figure was 1.33 Gohm, at ss and 85 C with bcs passives, and every crossing met the limit.

.. list-table:: zout at the crossings, extracted unit_cell
   :header-rows: 1

   * - crossing
     - zout
   * - ss, -40 C, 2.97 V
     - 1.50 Gohm
   * - ff, 85 C, 2.97 V
     - 1.45 Gohm
   * - ss, -40 C, 3.63 V / 1.08 V
     - 1.72 Gohm
   * - ff, 85 C, 2.97 V / 1.32 V
     - 1.45 Gohm
   * - ss, 85 C, bcs passives
     - 1.33 Gohm
   * - ff, -40 C, wcs passives
     - 1.84 Gohm
   * - sf, 27 C, 3.3 V
     - 1.84 Gohm
   * - fs, 27 C, 3.3 V
     - 1.79 Gohm

The crossings row stays pending until every block has had its shortest bench run there.
