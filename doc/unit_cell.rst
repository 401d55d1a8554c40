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

The zout testbench (``benches/zout.sp``) takes VB and VCAS from the extracted bias cell fed by an ideal 16 uA into IREF (note Bias). Until commit c120b36 an ideal 4 uA into a second unit in diode connection set VB, and a long sg13_hv_pmos diode at 4 uA set VCAS. The same run holds a unary channel at full scale: 16 extracted units feed the extracted switch_pair with the OUTP switch on and OUTP held at 0.255 V. The operating point of that part gives the switch node voltage (sw_v), and the drain of the cell under test is then held there and stepped by 0.1 V each way. zout_ohm is the voltage step over the change of drain current. The bench also prints the unit current, and the current into OUTP (i_switch_ua), which a row of our own holds at 63 uA or more, so that a swapped or open switch pair cannot pass unseen.

Until commit 319cadf the drain was held at a fixed 1.3 V. The switch node sits higher (Design review, R10), and the cell's output impedance falls quickly as Mcas runs out of room, so the bench now finds the node in the same run.

.. list-table:: zout at the switch node, ``signoff sim signoff/dac8.toml zout``
   :header-rows: 1

   * - corner
     - switch node
     - unit current
     - zout, bias cell (commit c120b36)
     - zout, stand-in bias (commit 319cadf)
     - zout at 1.3 V (commit ed4cb8e)
   * - tt
     - 1.584 V
     - 4.064 uA
     - 1.30 Gohm
     - 1.61 Gohm
     - 1.81 Gohm
   * - slow
     - 1.560 V
     - 4.028 uA
     - 0.627 Gohm
     - 0.514 Gohm
     - 1.33 Gohm
   * - fast
     - 1.596 V
     - 4.108 uA
     - 1.40 Gohm
     - 1.77 Gohm
     - 1.84 Gohm

The least margin is at the slow corner, 6.3 times the 100 Mohm limit. The switch width was chosen for it in the note Channel. The bias cell sets VCAS at 0.763 V at the slow corner, where the stand-in gave about 1.1 V, so Mcas has more room there. At tt it sets 1.277 V against the stand-in's 1.176 V, and zout at tt and fast fell by a fifth. The unit current runs 0.7 to 2.7 % over 4 uA with the bias cell. That is a gain error of the whole DAC and moves no INL or DNL figure (note Bias). Commit c120b36 also carries the source length of 1.82 um in place of 1.83 um (note Unit-cell sizing).

The planted fault (``tests/faults/cascode_short.patch``) joins the drain of Mcas to its source in the layout generator and the schematic alike, so LVS still matches and only the testbench sees it. The cell then falls to the output resistance of Mcs alone, under the limit at every corner. With the drain at the switch node it read 50.3 to 78.4 Mohm over tt, slow and fast in the sign-off run at commit 948d3bd (``make signoff``), and 77.9, 63.2 and 88.4 Mohm with the drain at 1.3 V (commit ed4cb8e).

The tt figure was compared once with a hand calculation from the operating point of the schematic (``make design-zout_hand`` at commit b1056aa). With gm = 25.3 uS and gmb = 8.2 uS for Mcas, ro = 2.21 Mohm for Mcas and ro = 24.2 Mohm for Mcs, the bare gm ro^2 product gives 1.35 Gohm, and the full expression ro1 + ro2 + (gm + gmb) ro2 ro1 gives 1.817 Gohm. The bench gives 1.815 Gohm on the same schematic, so the two agree within 0.2 %. The body effect of the cascode, whose source sits about 0.9 V below its NWell, makes up most of the gap between the bare product and the bench.

Crossings
---------

The zout bench was also run once outside CI at the crossings of the specification's ranges (``signoff sim signoff/crossings.toml zout``) on the extracted cells, with the drain at the switch node that each crossing gives: with the bias cell at commit c120b36, and with the stand-in bias at commit 7ade5fb. With the bias cell the least figure was 0.627 Gohm, at ss and 85 C with bcs passives, and every crossing met the limit. At commit 1ab760e, with the stand-in and the drain at 1.3 V, the least was 1.33 Gohm at the same crossing.

.. list-table:: zout at the crossings, extracted unit_cell, switch_pair and bias
   :header-rows: 1

   * - crossing
     - switch node, bias cell
     - zout, bias cell
     - zout, stand-in bias
   * - ss, -40 C, 2.97 V
     - 1.587 V
     - 0.954 Gohm
     - 1.16 Gohm
   * - ff, 85 C, 2.97 V
     - 1.428 V
     - 1.05 Gohm
     - 1.08 Gohm
   * - ss, -40 C, 3.63 V / 1.08 V
     - 1.739 V
     - 1.23 Gohm
     - 1.61 Gohm
   * - ff, 85 C, 2.97 V / 1.32 V
     - 1.428 V
     - 1.05 Gohm
     - 1.08 Gohm
   * - ss, 85 C, bcs passives
     - 1.560 V
     - 0.627 Gohm
     - 0.514 Gohm
   * - ff, -40 C, wcs passives
     - 1.596 V
     - 1.40 Gohm
     - 1.77 Gohm
   * - sf, 27 C, 3.3 V
     - 1.549 V
     - 1.36 Gohm
     - 1.67 Gohm
   * - fs, 27 C, 3.3 V
     - 1.619 V
     - 1.24 Gohm
     - 1.54 Gohm

The crossings row stays pending until every block has had its shortest bench run there.
