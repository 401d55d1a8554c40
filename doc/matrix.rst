Switch matrix
=============

The switch matrix of dac8 (``dac8_matrix``) is a row of the 19 channels described in the Channel note and one column more, the clock buffer, at its right end. The channels stand left to right in the order in which the array's Metal4 source buses arrive, which is ``pocketarray.sequence.SOURCES``: channel_unary for U1 to U15, then channel_b3, channel_b2, channel_b1 and channel_b0. Every cell is one channel pitch wide, 3.74 um, so the cells abut. The channels' full-width Metal1 rails, their CLK and CLKB lines on Metal3 and their 1 um OUTP and OUTN lines on Metal3 join along the row by abutment, and the buffer meets the rails and the clock lines at the same heights.

The generator (``pocketarray/blocks/dac8_matrix.py``) places the cells as built, joins the pieces of each supply (see Supplies below), runs OUTP and OUTN on over the buffer column to the right edge, and labels every port on metal in the top cell. LVS compares the flattened layout with ``templates/dac8_matrix.spice.j2``, with no black box and no ``joined`` key.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - use
   * - CLK
     - Metal2, bottom edge of the buffer column
     - the matrix's one clock, to the buffer's input inverter
   * - T0 to T14
     - Metal2, bottom edge, centre track of the channels of U1 to U15
     - thermometer lines, D of each unary channel
   * - B3 to B0
     - Metal2, bottom edge, centre track of the binary channels
     - binary lines
   * - SU1 to SU15, SB3 to SB0
     - Metal2, top edge, centre track of each channel
     - switch nodes, where the array's source buses land
   * - OUTP, OUTN
     - Metal3 lines 1 um wide, full row, ports at the right edge
     - current outputs
   * - VDDD, VDDA, VSS
     - Metal1 rails, labelled over the buffer column
     - supplies, each one net in the matrix

The retimers take T0 to T14 and B3 to B0 at the falling edge of CK, which follows the falling edge of CLK by 202 ps at the fast corner and by 469 ps at the slow corner (Timing), so the lines must be launched from the rising edge of CLK. A register clocked on the falling edge of CLK that drives a line directly can change it before CK falls. That edge then takes the new bit a period ahead of lines that pass through more gates, or a bit is lost, and the switches show wrong codes.

Clock buffer
------------

The buffer (``pocketarray/cells/clock_buffer.py``, ``templates/clock_buffer.spice.j2``) drives the CLK and CLKB lines of all 19 retimers, here named CK and CKB. An input inverter makes IN_N. CK then follows through three more inverters: a splitting inverter, a pre-driver and the CK driver. CKB follows through a pass gate, a pre-driver and the CKB driver. The pass gate, an nmos with its gate at VDDD beside a pmos with its gate at VSS, stands in for the splitting inverter without inverting, so both branches have the same depth and CKB is the exact complement of CK. Each branch turns on pmos where the other turns on nmos, so their crossing depends on the balance of the two, and the sizes below were tuned for it on 19 extracted retimers.

.. list-table:: Device sizes (``designs/dac8.toml``, section clock_buffer), every device sg13_lv at L = 0.13 um
   :header-rows: 1

   * - stage
     - nmos W (um)
     - pmos W (um)
     - drawn as
   * - input inverter
     - 0.55
     - 1.5
     - one finger each
   * - splitting inverter
     - 0.55
     - 1.4
     - one finger each
   * - pass gate
     - 0.55
     - 1.1
     - one finger each
   * - pre-driver, each branch
     - 1.0
     - 3.0
     - nmos one finger, pmos two
   * - driver, each branch
     - 4.0
     - 10.375
     - nmos two fingers, pmos five

The layout is a stack of rows between rails at the heights of the channel's own: the VSS rail at the bottom, the lower VDDD rail between the two clock lines, and the upper VDDD rail, which is slave B's rail at the top of the retimer. The two driver pmos rows sit on both sides of the lower VDDD rail, right under the clock lines, and their drains go straight up and down to them. The pre-driver and input pmos sit below the upper VDDD rail, the splitting and pass gate pmos above it, and every nmos row above the well, around a VSS rail of the buffer's own. The input inverter's pmos shares a strip with the pre-driver pmos and the three front-end nmos share one strip, so those devices have one finger width each, which the generator holds. Every net but VDDD runs on a Metal4 trunk of its own, nine in all at a pitch of 410 nm, reached from each pin by a Metal3 or Metal2 jog. A few neighbours of the B0 channel set the buffer's edges: above the driver pmos its well keeps 250 nm from the left edge for the level shifter's cascodes and taps, except beside slave B's VDDD well, where the inset is filled to leave no notch, and the driver nmos keep 310 nm from the edge where the shifter's VDDA well begins. The buffer's substrate tap sits on its middle VSS rail, so the CK driver pmos reach down beside the bottom VSS rail, and the lower well keeps 240 nm from the neighbour's ties beside the bottom and middle VSS rails (NW.f).

The third latch of every retimer doubled the clock load, from 2.05 to about 3.9 fF of wiring per retimer on each line and from 0.77 to 1.30 fF between CLK and CLKB, plus a third more gates. The driver pmos grew from 8.5 to 10.375 um, the most that the plan takes, the driver nmos from 2.85 to 4.0 um, and the splitting inverter's and pass gate's pmos a little, to bring the two branches' crossings together again. The buffer is 16.79 um tall.

Timing
~~~~~~

The clock testbench (``benches/clock.sp``) drives the buffer with an ideal CLK of 100 ps edges at fclk, loads it with 19 retimers whose D toggles once a period, and measures the second period. It prints the delay from CLK to CK at VDDD/2 for each edge, the skew of CKB's crossing against CK's at each edge, the 10 to 90 % edges of CK and CKB, and, through ``pocketarray.measure.lv_terminals``, the largest voltage between two terminals of any sg13_lv device. Rows of our own in ``signoff/dac8.toml`` hold the skew at 10 ps or less, the slowest edge at 200 ps or less and lv_vmax_v at 1.5 V or less.

.. list-table:: On the schematic: ``signoff sim signoff/dac8.toml clock --corner CORNER --schematic`` at commit 3190228
   :header-rows: 1

   * - corner
     - delay, CK rise / fall (ps)
     - skew, CLK rise / fall (ps)
     - edges (ps)
     - lv_vmax (V)
   * - tt
     - 222.9 / 204.0
     - -10.8 / +6.5
     - 55 to 70
     - 1.315
   * - slow
     - 340.3 / 309.2
     - -15.2 / +11.8
     - 84 to 101
     - 1.189
   * - fast
     - 157.1 / 142.1
     - -6.6 / +2.5
     - 39 to 49
     - 1.440

.. list-table:: On the extracted buffer and retimers of two slaves: the same command without ``--schematic``, in ``make signoff`` at commit 1904598
   :header-rows: 1

   * - corner
     - delay, CK rise / fall (ps)
     - skew, CLK rise / fall (ps)
     - edges (ps)
     - lv_vmax (V)
   * - tt
     - 312.4 / 298.5
     - -3.0 / -0.6
     - 122 to 125
     - 1.261
   * - slow
     - 491.3 / 468.8
     - +1.9 / -1.2
     - 185 to 192
     - 1.144
   * - fast
     - 212.4 / 202.0
     - -0.3 / -4.1
     - 82 to 88
     - 1.379

With the retimers of one slave, at commit 3190228 and the earlier sizes, the same bench gave skews of -0.2 / -3.6, +7.1 / -6.2 and +1.6 / -6.0 ps and edges of 98 to 107, 148 to 166 and 66 to 74 ps at tt, slow and fast. The schematic figures above are of that commit too. The slowest edge, 192 ps at slow, leaves 8 ps against its row.

A positive skew means CKB crosses after CK. The schematic retimers carry no wiring, so the buffer sees about half its real load there, its edges are faster and the two branches part by up to 15 ps. The buffer was sized for the extracted load: CK and CKB cross within 4.1 ps of each other at every corner, with edges of about 125 ps at tt. The channel benches drive the retimer's clock with ideal 100 ps edges, so the buffer's delay is not in their figures.

The largest thin-oxide voltage is 1.44 V on the schematic at the fast corner, where VDDD is 1.32 V. The post script finds it between drain and gate of a master latch's feedback nmos at a clock edge, 0.12 V more than VDDD, which the fastest edges of the clock lines couple in.

Supplies
--------

The channels leave each supply in pieces that meet only along the row (Channel note, Layout). The matrix joins them at the row's right end:

- VDDD: the buffer carries rails at the heights of both VDDD pieces of the channel, the retimer's lower rail and slave B's rail, which each channel links to the level shifter's on Metal4, and joins them on a Metal2 strap along its left edge. A second strap takes VDDD from the upper rail to the gate of the pass nmos.
- VSS: the retimer's VSS rails, which each channel links to the level shifter's on Metal4, meet the buffer's bottom rail. The driver's VSS rail runs on over the buffer column, and a via stack takes it to the buffer's VSS trunk on Metal4, which reaches the buffer's own VSS rails.
- VDDA: the shifter's, the driver's and the switch pair's VDDA rails run on over the buffer column and meet on a Metal2 strap 0.71 um wide, with two Via1 cuts on each rail.

Outputs and shielding
---------------------

OUTP and OUTN stay on the switch pairs' 1 um Metal3 lines, which the matrix runs on over the buffer column to the ports at the right edge, with no via. The plan's current-density figures (Layout technique) ask at least 0.51 um on Metal2 to Metal5 and three cuts at every via for 1.02 mA, and the generator refuses a line narrower than 0.51 um.

The clock nets keep far from the outputs. In each channel the CK and CKB lines run at 2.6 to 3.8 um, their Metal4 straps to slave B up to 9.4 um, and OUTN and OUTP at 34.3 to 36.5 um, with the level shifter's and driver's VSS and VDDA rails between them. At commit 3190228, with the retimer of one slave, the CK and CKB trunks of the buffer column ended at 14.4 um, and the driver's VSS rail crossed the column at 17.3 um, below the outputs. ``signoff run`` of the extraction at that commit writes no capacitor between CK or CKB and OUTP or OUTN, so the coupling is below what Magic extracts. The same netlist gives CK 45.3 fF and CKB 47.0 fF of wiring capacitance in all, and 24.7 fF between OUTP and OUTN. The extraction takes about 3 s for 802 devices: the 752 devices of the schematic, with the level shifters' input devices and the buffer's wide devices as the fingers that LVS merges.

Matrix testbench
----------------

The matrix testbench (``benches/matrix.sp``) runs the extracted dac8_matrix as it will sit in the core, with the array replaced by ideal currents. Each SW node takes an ideal source of n units of 4 uA and the drain capacitance of n unit cells (1.3 fF each), OUTP and OUTN are each loaded by rload and cload, CLK is ideal with 100 ps edges at fclk, and one D line feeds all 19 channels. Every channel therefore moves its current to OUTP on the third falling CLK edge and back to OUTN on the fourth, through the real clock buffer and the real CK and CKB lines. The bench prints the delay of every channel from the falling CLK edge to the crossing of its switch gates in each direction (delay_ns_NET_up and delay_ns_NET_down), and the spread of those delays over the 19 channels. Two post scripts add lv_vmax_v and skew_sfdr_db, the spur that the delays put beside the tone of the dynamic bench (Channel note, Skew budget for the matrix). Rows of our own hold skew_sfdr_db at 60 dBc or more and lv_vmax_v at 1.5 V or less at tt, slow and fast.

.. list-table:: The matrix bench in ``make signoff`` at commit 1904598, up / down
   :header-rows: 1

   * - corner
     - unary delay, mean (ns)
     - spread of the 15 unary channels (ps)
     - B3, B2, B1, B0 behind the unary mean (ps)
     - spread of all 19 (ps)
     - skew_sfdr_db (dBc)
     - lv_vmax_v (V)
   * - tt
     - 2.415 / 2.428
     - 31 / 35
     - 151, 245, 293, 300 / 160, 247, 292, 301
     - 328 / 325
     - 69.0 / 68.8
     - 1.258
   * - slow
     - 3.837 / 3.865
     - 58 / 51
     - 110, 180, 213, 198 / 121, 185, 218, 205
     - 267 / 257
     - 71.6 / 71.3
     - 1.141
   * - fast
     - 1.550 / 1.558
     - 17 / 22
     - 128, 205, 244, 254 / 134, 206, 243, 255
     - 270 / 270
     - 70.6 / 70.4
     - 1.379

The clock reaches every channel at one time. U2 to U15 agree within 1 ps (up) and 9 ps (down), and U1 at the left end of the row, whose gate nodes lack a neighbour on one side, crosses 31 ps earlier at tt. The spread of all 19 comes from the binary channels, which cross up to 301 ps after the unary ones at tt. That lag grows with the width of each binary switch pair's dummy fingers (Channel note, Skew budget for the matrix) and is no property of the clock. The binary channels carry few units, so the largest spur stays at 68.8 dBc, 8.8 dB inside the row. The unary channels' steps to OUTP and to OUTN now differ by 13, 28 and 8 ps at tt, slow and fast, against 175, 272 and 114 ps with the retimer of one slave (Channel note, Direction difference).

The sign-off extraction carries wiring capacitance and no wire resistance, so every channel sees one CK node. A second run at tt on an extraction with wire resistance (``parasitics = "rc"`` for dac8_matrix in a scratch copy of ``signoff/dac8.toml``, 5,847 resistors, 20 minutes against 4 for the sign-off netlist) put the unary delays 70 ps (up) and 53 ps (down) later, spread U2 to U15 over 6.4 and 6.9 ps in place of under 1 and 8.5 ps, and read 69.07 dBc against 68.48. The resistance of the lines moves the row by 0.6 dB, and in the safe direction, so the bench runs on the faster netlist.

Crossings
~~~~~~~~~

``signoff sim signoff/crossings.toml matrix`` and ``signoff sim signoff/crossings.toml clock`` at commit 3190228 ran both benches at the nine crossings that the ranges of the specification allow (architecture, Specification). The matrix rows hold at every crossing: skew_sfdr_db lies between 67.31 dBc (sf, where B0 lags the unary channels by 363 ps) and 71.87 dBc (ss at -40 C), and lv_vmax_v between 1.133 and 1.377 V. The clock bench's edges stayed under 166 ps and its lv_vmax_v under 1.378 V, but its skew row of 10 ps missed at six crossings.

With the retimers of two slaves and the resized buffer, ``signoff sim signoff/crossings.toml clock`` at commit 1904598 gave the skews below. The edges stay under 192 ps and lv_vmax_v under 1.380 V, and the skew row misses at four crossings, by up to 21.2 ps at sf (at six, by up to 23.0 ps, before the change).

.. list-table:: CKB's crossing against CK's, at the rising / falling edge of CLK (ps), commit 1904598
   :header-rows: 1

   * - crossing
     - skew
   * - tt
     - -3.0 / -0.6
   * - ss_bcs (the slow corner)
     - +1.9 / -1.2
   * - ff_wcs (the fast corner)
     - -0.3 / -4.1
   * - ss_cold
     - +13.8 / +2.9
   * - ss_cold_split
     - +13.8 / +2.9
   * - ff_hot_low
     - +3.6 / -8.7
   * - ff_hot_split
     - -2.6 / -8.7
   * - sf
     - +14.2 / -21.2
   * - fs
     - -20.3 / +17.5

The CK branch ends in an inverter chain, the CKB branch starts with a pass gate, and at the mixed corners one branch's pull-up races the other's pull-down. The skew is common to all 19 retimers, so it shifts every channel together, and the matrix bench at the same crossings shows the unary channels launched within 1 ps of each other and every channel switching in both directions. The miss is listed under Known limits below.

Size
----

.. list-table:: Printed by the build at commit 1904598
   :header-rows: 1

   * - cell
     - width (um)
     - height (um)
   * - clock_buffer
     - 3.740
     - 16.790
   * - dac8_matrix
     - 74.800
     - 49.275

clock_buffer and dac8_matrix are clean in DRC, LVS and extraction in ``make signoff`` at commit 1904598.

Known limits
------------

- The matrix is 74.8 um wide, 3.62 um wider than dac8_array, because the buffer stands beside 19 channels that already fill the array's width. The core's bounding box grows by that strip.
- The skew depends on the load. The sizes fit the extracted retimers, and the schematic retimers part the branches by up to 15 ps.
- The clock_skew row of 10 ps misses at four of the nine crossings, by up to 21.2 ps at sf (Crossings above). The specification's corners tt, slow and fast meet it. Weak cross-coupled inverters between CK and CKB would pull the two crossings together, and the buffer column has no room left for them. The miss moves every channel alike and no row of the matrix bench fails with it.
- The buffer's jogs and trunk heights are placed by hand for the committed sizes. The generator refuses sizes past its row limits, but other sizes within them can still need a jog moved, which DRC shows. The buffer also takes only the committed channel pitch of 3.74 um and the channel's rail heights. A narrower array or a level shifter of another height stops its build, so the planted faults missing_ring and halved_cascode, which change those, build only the cells that their checks read.
- The buffer's substrate tap sits on its VSS rail between the nmos rows, and the bottom VSS rail of the column carries none, so the driver pmos can reach down beside it. The lower well comes to 355 nm from the buffer's bottom edge, inside the 900 nm that the column cells keep, so a cell placed under the matrix must keep its own distance from it.
- The driver's VSS piece reaches the buffer's trunk through single cuts, rated 0.4 mA each, against the drivers' switching current, which was not measured.
- Antenna rules are not run by signoff.
