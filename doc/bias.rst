Bias
====

The bias cell turns the reference current IREF (16 uA into the pin) into the gate bias VB of every source transistor Mcs and the cascode bias VCAS of every Mcas in the array. IREF flows into an sg13_hv_nmos diode to VSS, and sg13_hv_nmos mirrors copy it into two branches. The VB branch pulls 16 uA out of four unit cells in diode connection, each with its drain, VB and VCAS joined as in the array, so that VB is the gate voltage at which a unit carries 4 uA. The VCAS branch pulls 4 uA out of an sg13_hv_pmos diode whose source and body sit at VDDA. Two cap_cmim capacitors hold VB and VCAS to VDDA. The bias is forced by IREF and has no start-up circuit, so with IREF at 0 every source is off.

The four reference units are the built unit_cell, placed as instances as dac8_array places them, with the ntap strip along their bottom edge. The cell and its schematic are drawn from the section bias of ``designs/dac8.toml``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - use
   * - IREF
     - Metal1 bar over the mirror row
     - reference current in, gates and diode drains of the mirror
   * - VB
     - Metal1 rail of the reference units
     - gate bias of Mcs
   * - VCAS
     - Metal1 rail of the reference units
     - gate bias of Mcas
   * - VDDA
     - Metal1 rail on the units' ntap strip
     - sources of the units and the VCAS diode, NWell, top plates of both capacitors
   * - VSS
     - Metal1 rail on the ptap strip
     - mirror sources and substrate

Circuit
-------

The mirror is one row of nine sg13_hv_nmos fingers of 4 uA each that share their diffusions. Four fingers are the IREF diode, four the VB mirror and one the VCAS mirror. The diode and VB fingers sit in the order D D B B B B D D, so both groups have the same centre and a linear gradient along the row cancels between them. The VCAS finger sits at the end of the row, where its edge position matters less, because VCAS moves only with the square root of its current.

The VCAS diode sets VCAS so that Mcs of a unit at the switch node keeps its margin over saturation. The diode carries Vsg = Vds(Mcs) + Vsg(Mcas), so it is a long, narrow device at a large overdrive. We chose its length at the slow corner, where VDDA is lowest, with a unit's drain at the switch node of a unary channel (1.558 V at slow, 1.582 V at tt, 1.593 V at fast). A sweep of VCAS on the schematic at slow, not kept as a deck, put the unit's output impedance over a 0.1 V step above the switch node at its highest (about 0.56 Gohm) near VCAS = 0.8 V, with Mcs 0.36 to 0.39 V and Mcas 0.24 to 0.28 V over their saturation voltages. With L = 3.5 um the diode puts VCAS at 0.763 V at slow, close to that peak, and Mcs keeps 0.15 V over saturation at every corner both by the model's saturation voltage and by the square law.

.. list-table:: Device sizes (``designs/dac8.toml``, section bias)
   :header-rows: 1

   * - device
     - kind
     - W / L (um)
     - count
   * - IREF diode
     - sg13_hv_nmos
     - 1 / 3
     - 4 fingers
   * - VB mirror
     - sg13_hv_nmos
     - 1 / 3
     - 4 fingers
   * - VCAS mirror
     - sg13_hv_nmos
     - 1 / 3
     - 1 finger
   * - VCAS diode
     - sg13_hv_pmos
     - 0.5 / 3.5
     - 1
   * - reference units
     - unit_cell
     - 1.03 / 1.83 and 1.03 / 0.4
     - 4
   * - VB capacitor
     - cap_cmim
     - 4 x 5.19
     - 1
   * - VCAS capacitor
     - cap_cmim
     - 23.9 x 5.19
     - 1

The mirror length is set by the drain voltages. The VB mirror's drain sits at VB, 1.55 V at slow and 2.38 V at fast, while the IREF diode sits at 1.04 to 1.16 V, and the difference pulls the copied current up through the finite output resistance. At L = 3 um the unit current reads 0.7 to 2.7 % high (table below), against 1.5 to 5 % at L = 2 um in a first probe. This is a gain error of the whole DAC and moves no INL or DNL figure. The row is 30.72 um long at L = 3 um, and the capacitors, which need the area anyway, fill the width over it.

Capacitors
----------

The capacitors are drawn by the kit's cmim PCell over the whole cell. Their Metal5 plates are VB and VCAS and their TopMetal1 plates are VDDA. One TopMetal1 bridge joins the two top plates over the gap between them, where a Metal5 island under a TopVia1 takes VDDA down to the units' VDDA rail. The bottom plates need no island of their own, because their vias go straight down under the MIM.

The charge that kicks the bias nodes comes from the unit drains. At a code step that switches all 19 channels, the switch nodes of all 255 units rise together, by at most 0.1 V while the channel meets its own row channel_sw_rise. The channel bench measured 8.7 to 20 mV. Each drain pushes charge through Mcas onto VCAS and a little through Mcs onto VB. VCAS then moves, the node between Mcs and Mcas follows it, and that node pushes more charge onto VB through Mcs. The node capacitance is the gate load of the 324 sites of the array (units and dummies) plus the capacitor. The bias_op deck prints the charge that one unit puts on each node for a 0.1 V drain step, the charge on VB for a 10 mV step of VCAS, and one unit's gate load on each node. The extracted wiring adds 4.77 fF between VB and VCAS.

We hold the resulting error of the full-scale current, 255 gm(Mcs) dVB, under 0.25 LSB, half the settling band, so that the kick alone cannot take the output out of the band. VB already carries about 2.2 pF of gates and VCAS only about 0.22 pF, so the VCAS capacitor does most of the work and the VB capacitor takes the width that is left. The MIM values below are 1.5 fF/um2 and 40 aF/um of edge, 10 % more at slow (wcs) and 10 % less at fast (bcs).

.. list-table:: Kick estimate, per-unit figures from ``make design-bias_op CORNER=...`` at commit 2e487ae
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - charge on VCAS per unit, 0.1 V drain step (aC)
     - 18.5
     - 23.4
     - 18.7
   * - charge on VB per unit, 0.1 V drain step (aC)
     - 0.30
     - 0.72
     - 0.26
   * - charge on VB per unit, 10 mV on VCAS (aC)
     - 1.50
     - 1.41
     - 1.58
   * - gate load per unit on VB / VCAS (fF)
     - 6.83 / 0.675
     - 6.59 / 0.689
     - 7.10 / 0.689
   * - VB / VCAS capacitor (fF)
     - 31.9 / 188.4
     - 35.1 / 207.2
     - 28.7 / 169.5
   * - VCAS step, without / with capacitors (mV)
     - 21.6 / 11.6
     - 26.8 / 13.9
     - 21.4 / 12.1
   * - VB step, without / with capacitors (mV)
     - 0.455 / 0.257
     - 0.598 / 0.346
     - 0.448 / 0.264
   * - full-scale error, without / with capacitors (LSB)
     - 0.33 / 0.19
     - 0.38 / 0.22
     - 0.39 / 0.23

The estimate takes every step as complete, while the switch node rises and falls back within about a nanosecond. A scratch transient at slow with trial capacitors of 20 x 5 um and 5 x 5 um, and 255 units kicked together through one instance with m = 255, moved VCAS by 12.0 mV and VB by 0.26 mV, where the same arithmetic gives 15.3 mV and 0.34 mV, so the estimate is on the safe side. That run was not kept as a deck. Its multiplier is the kind that our own decks avoid, because ngspice can drop it silently. Had it been dropped here, the steps would have come out about 255 times smaller than the arithmetic, not within a quarter of it.

Bias voltages and margins
-------------------------

The design-time deck ``benches/bias_op.sp`` runs the bias schematic with an ideal 16 uA into IREF and a unary channel at full scale, 16 units into the switch pair with OUTP at 0.255 V, as the zout bench does. The unit whose margins are printed therefore sits at the switch node that the channel gives at that corner. A margin is Vds less vdss, the saturation voltage of the PSP model read from ngspice's operating point. The square-law reading, Vds less (Vgs - Vth) with the simulated Vth, is stricter and is printed beside it. The deck runs at one corner a run, ``make design-bias_op CORNER=tt`` (or slow, fast), and loads the kit's corner libraries as the other design-time decks do.

.. list-table:: ``make design-bias_op CORNER=...`` at commit 2e487ae, schematic
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - VDDA (V)
     - 3.30
     - 2.97
     - 3.63
   * - IREF pin (V)
     - 1.099
     - 1.163
     - 1.036
   * - vb_v (V)
     - 1.958
     - 1.548
     - 2.375
   * - vcas_v (V)
     - 1.277
     - 0.763
     - 1.806
   * - switch node (V)
     - 1.584
     - 1.560
     - 1.596
   * - unit current (uA)
     - 4.064
     - 4.028
     - 4.108
   * - Mcs margin (V)
     - 0.387
     - 0.418
     - 0.348
   * - Mcs margin, square law (V)
     - 0.176
     - 0.176
     - 0.167
   * - Mcas margin (V)
     - 0.637
     - 0.214
     - 1.084
   * - Mcas margin, square law (V)
     - 0.597
     - 0.180
     - 1.036

Mcs keeps at least 0.35 V over its saturation voltage, and 0.167 V by the square law, so the 0.15 V asked of it holds at every corner by either reading. Mcas stays saturated with 0.21 V at slow. VCAS follows VDDA while the switch node does not, so Mcas gains room at fast and Mcs keeps about the same.

Layout
------

The mirror row runs along the bottom edge over a ptap strip that carries the VSS rail. The IREF bar runs above the row and takes every gate. Above it, 0.62 um clear of the fingers, one NWell holds the VCAS diode at the left end and the four reference units in a row, joined by their own rails. VB leaves the row on Metal2, runs along a line under the units into their drain strips, and on to the VB capacitor. The VCAS finger sits right under the diode's VCAS diffusion, so one Metal2 stub joins them. The capacitors cover the cell.

The cell is 31.64 um wide and 6.61 um tall, 209.1 um2 (``signoff run signoff/dac8.toml --only drc,lvs,pex`` at commit 2e487ae, which passed DRC, LVS and extraction for every listed cell and gave bias.area_um2 = 209.14 and 33.7 fF of wiring). The width is the mirror row's, and the height the units' above it. The generator refuses a cell wider than the 71 um that dac8_core takes, a diode wider than the unit's source, a VCAS capacitor too narrow to put the VDDA island clear of the reference units, and a MIM over the kit's 5,625 um2.

Limits
------

- The figures above are on the schematic. The deck was not run on the extracted bias, and no sign-off bench uses the cell yet. The zout and static benches still bias their units from the stand-in diode and unit, which put VCAS at about 1.1 V at slow against the bias's 0.763 V.
- The unit current is 0.7 to 2.7 % over 4 uA, a gain error of the DAC that no row of the specification holds.
- The mismatch of the mirror and the reference units was not simulated. It moves VB for the whole array alike and so adds to the gain error only.
- The kick estimate is arithmetic on the per-unit figures, not a transient of the array with the bias. It takes every channel's switch node at its 0.1 V limit, about five times the rise the channel bench measured.
- The IREF source must take the pin to 1.04 to 1.16 V.
- NWell reaches the cell's left and top edges, and TopMetal1 comes within 0.69 um of the left edge. A neighbour with NWell of another net, or with TopMetal1, must keep its distance in dac8_core. The bottom edge has neither.
- The deck was run at tt, slow and fast only, not at the crossings of the specification's ranges.
