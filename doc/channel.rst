Channel
=======

A dac8 channel is a narrow column below the array that turns one decoded bit into the steering of one current source. The retimer holds the bit for a clock period and hands it on at the falling edge of CLK, the level shifter takes it from the 1.2 V domain (VDDD) to the 3.3 V domain (VDDA), the driver makes the two switch gates, and the switch pair steers the source current to OUTP or OUTN. The column is drawn by one generator for all five currents (16 units for a unary source, 8, 4, 2 and 1 for B3 to B0).

The segmented DAC paper (Section III.C) places its latches after the level shifter, in the high-voltage domain. Our latches are sg13_lv devices, which are rated for 1.5 V, so they run from VDDD and sit ahead of the shifter. Any spread of the shifter's delay between channels is then timing skew at the output, and it is measured below.

Circuit
-------

The latch is a static CMOS latch with transmission gates. An input gate passes D to the storage node while CLK is high, an inverter makes QB and a second inverter makes Q, and a feedback gate closes the loop from Q while CLK is low. The retimer is three latches. The master is transparent while CLK is high, and two slaves, with CLK and CLKB swapped, while CLK is low, so the new bit leaves on the falling edge. Slave A takes the master's Q and slave B its QB. The retimer's QB is slave A's QB and its Q is slave B's QB, so each output comes one inverter after a storage node, and both storage nodes are written through equal gates at the same edge. The slaves' own Q outputs only close their feedback loops. With a single slave, QB led Q by one inverter delay, and the two directions of the channel differed by that delay and more (Direction difference, below).

The level shifter has an sg13_lv NMOS input pair driven by Q and QB. An sg13_hv_nmos cascode with its gate at VDDD sits on each input drain, so the input drains stay below VDDD less a threshold and no sg13_lv device sees VDDA. Cross-coupled sg13_hv_pmos loads pull the outputs to VDDA. OUT follows Q.

Switch pair
~~~~~~~~~~~

Two sg13_hv_pmos switches at L = 0.45 um steer node SW to OUTP (gate GP) or OUTN (gate GN). The on switch sits with its gate at VSS and is saturated, so SW is its Vsg at the channel current and the level of OUTP does not enter. Its NWell is at VDDA, so the source sits about 1.7 V below the body and the threshold grows with the body effect. The plan's headroom table adds the 0.255 V of OUTP on top of Vsg. A run of the hand deck below with OUTP at 0 V moved SW by 3 mV, so that term does not belong there.

The unary switch is 12 um wide, for headroom. A wider switch lowers SW and leaves Mcas more room, and the unit cell's output impedance at the slow corner falls fast once Mcas runs short (Design review, R10). A probe of widths on the schematic at the slow corner, with 16 units and the zout bench's stand-in bias, gave SW and zout as below (not kept as a deck).

.. list-table:: Unary switch width at the slow corner, schematic
   :header-rows: 1

   * - width (um)
     - SW (V)
     - zout
   * - 4
     - 1.799
     - 74 Mohm
   * - 6
     - 1.697
     - 174 Mohm
   * - 8
     - 1.635
     - 294 Mohm
   * - 12
     - 1.561
     - 506 Mohm
   * - 16
     - 1.515
     - 659 Mohm

At 12 um the zout row holds with a margin of five times at the slow corner, and 16 um would add a third more gate to drive for 30 % more zout. The switch width scales with the channel current, W = 12 um x n / 16, so that SW sits at the same voltage in every channel. Each switch is two fingers. So that every channel's gates load the driver alike, a channel of n < 16 units adds dummy sg13_hv_pmos fingers of 12 um x (16 - n) / 16 on each gate, with source, drain and well at VDDA. The dummies keep the gate capacitance of the unary channel in the region where the switches turn on and off, since they are inverted there too, and they couple nothing into SW.

The NWell is at VDDA and not at SW. A well at SW would remove the body effect and put SW about 0.35 V lower, but each channel's well would then be a net of its own. Wells of different nets need 1.8 um of PWell between them (NW.b1), two thirds of the 3.75 um pitch, while wells at VDDA merge with those of the neighbouring channels. The well would also add its capacitance to SW.

The SW voltage was compared once with a hand estimate of Vsg with body effect (``make design-switch_hand`` at commit 319cadf). The deck takes a lone kit device of the unary size, not the cell, and fits the square law to its Vsg at 32 and 64 uA with the well at the source, which gives Vth0 = 0.588 V and beta = 0.778 mA/V^2, so Vov = 0.406 V at 64 uA. A third point with the well 1.5 V above the source gives gamma = 0.849 V^0.5 with 2 phi_F taken as 0.8 V. Solving SW = Vth0 + Vov + gamma (sqrt(2 phi_F + VDDA - SW) - sqrt(2 phi_F)) gives 1.581 V at tt, and the channel of schematic cells gives 1.582 V. With a stand-in pair of half the width in place of the cell, the deck gives 1.710 V, 129 mV off the estimate, so the comparison catches a factor of 2 in width. It cannot catch a swapped pair, because the saturated switch does not see its drain, and for that the zout bench prints the current into OUTP, held by a row of our own.

Driver
~~~~~~

Each gate is driven through two inversions from the level shifter: an inverter, then a NOR stage. GP = nor(XP, GN) with XP = not INP, and GN = nor(XN, GP) with XN = not INN. INP takes the shifter's OUTB and INN its OUT, so a high D puts the current into OUTP. The shifter's falling output leads, and through two inversions it is the edge that pulls a gate down and turns a switch on. Every device is an sg13_hv device on VDDA.

- The NOR's pull-down from its own input is strong next to its pull-up, which is two sg13_hv_pmos of 0.3 / 2 um in series. An outgoing gate therefore rises slowly through the first few hundred mV, where its switch turns off.
- The NOR's second input is the other gate. Its NMOS (2 / 0.45 um) holds a gate at VSS until the other gate has fallen below that NMOS's threshold, and its PMOS opens the pull-up only then. A switch can therefore begin to turn off only after the other has turned on, at every corner and whatever the skew between OUT and OUTB.

Two simpler drivers were simulated first on the schematic with 16 extracted units (not kept as decks). A pair of inverters with a strong pull-down and a weak pull-up crossed at 2 to 4 mV, so both switches were on together as R3 asks, yet the cascode current dipped to 0.82 of I_channel at the fast corner. The falling gate kicks SW down through the switch's overlap capacitance, the rising gate of the still-conducting switch lets SW back up, and the drain capacitance of the 16 units (about 1.3 fF each) takes its share of every rise of SW from the cascodes. A run with ideal linear gate ramps showed what the edges must be. With the full swing the current stayed above 0.95 only with the falling gate taking about 1 ns and the rising gate no faster than about 0.8 V/ns through the turn-off region. A swing cut to 1.2 V met 0.95 with faster edges (0.3 ns falling, 2 ns rising). The ramp runs used ngspice's default tolerances, which read the cascode current a few percent low (0.79 in place of 0.82 for the inverter driver), so their thresholds are approximate. The NOR stage gives those edges without a second supply, so the driver runs rail to rail on VDDA. Reduced rails, as in the paper, would need an off level from the bias cell, and the feedthrough that they would cut belongs to the glitch row, which is not built yet.

.. list-table:: Device sizes (``designs/dac8.toml``, sections latch and level_shifter)
   :header-rows: 1

   * - device
     - kind
     - W / L (um)
   * - latch NMOS, every one of four
     - sg13_lv_nmos
     - 0.3 / 0.13
   * - latch PMOS, every one of four
     - sg13_lv_pmos
     - 0.5 / 0.13
   * - shifter input pair
     - sg13_lv_nmos
     - 2 / 0.13, drawn as two fingers of 1 um
   * - shifter cascodes, gates at VDDD
     - sg13_hv_nmos
     - 4 / 0.45
   * - shifter loads, cross-coupled
     - sg13_hv_pmos
     - 0.3 / 0.4

The shifter was sized at the split-supply crossings of Design review R6. At ss, -40 C, VDDA 3.63 V and VDDD 1.08 V the cascode gates sit at 1.08 V while the loads see 3.63 V of gate drive, and the pull-down must still win. The rising output waits for the cross-coupled load, so the rising delay is the one to hold, and it is worst at the slow corner (ss, 85 C, 2.97 V). The sizes came from a sweep of the schematic over input width, cascode width and load length and width at five supply and temperature corners. The sweep was not kept. A 4 um cascode with the shortest hv PMOS load at 0.3 um was chosen. Cascodes of 5 and 6 um shortened the worst rising delay by less than 0.1 ns, for a taller cell.

Ports
-----

.. list-table:: retimer
   :header-rows: 1

   * - port
     - layer
     - use
   * - D
     - Metal2, centre track, bottom edge
     - bit from the decoder
   * - CLK, CLKB
     - Metal3, full width
     - clock and its complement, from one buffer for the whole row
   * - Q, QB
     - Metal2, left and right tracks, top edge
     - retimed bit to the level shifter
   * - VDDD, VSS
     - Metal1 rails, full width
     - supply

.. list-table:: level_shifter
   :header-rows: 1

   * - port
     - layer
     - use
   * - IN, INB
     - Metal2, left and right tracks, bottom edge
     - Q and QB of the retimer
   * - OUT, OUTB
     - Metal2, left and right tracks, top edge
     - VDDA logic to the driver
   * - VDDD
     - Metal1 rail, full width
     - cascode gates
   * - VDDA, VSS
     - Metal1 rails, full width
     - supply

.. list-table:: driver
   :header-rows: 1

   * - port
     - layer
     - use
   * - INN, INP
     - Metal2, left and right tracks, bottom edge
     - OUT and OUTB of the level shifter
   * - GN, GP
     - Metal2, left and right tracks, top edge
     - switch gates
   * - VDDA, VSS
     - Metal1 rails, full width
     - supply

.. list-table:: switch_pair and switch_pair_b0
   :header-rows: 1

   * - port
     - layer
     - use
   * - GN, GP
     - Metal2, left and right tracks, bottom edge
     - switch gates from the driver
   * - SW
     - Metal2, centre track, top edge
     - source node, to the array's bus
   * - OUTP, OUTN
     - Metal3 lines 1 um wide, full width
     - outputs, joined along the row
   * - VDDA
     - Metal1 rail, full width
     - NWell and dummies

.. list-table:: channel_unary and channel_b0
   :header-rows: 1

   * - port
     - layer
     - use
   * - D
     - Metal2, centre track, bottom edge
     - bit from the decoder
   * - CLK, CLKB
     - Metal3, full width
     - clock and its complement
   * - SW
     - Metal2, centre track, top edge
     - source node
   * - OUTP, OUTN
     - Metal3, full width
     - outputs
   * - VDDD, VDDA, VSS
     - Metal1 rails, full width, in pieces
     - supply, joined along the row

latch has the same ports as retimer.

Layout
------

Every cell of the column is exactly one channel pitch wide. ``pocketarray.floorplan`` takes the pitch from the built dac8_array, its bounding box over 19 channels rounded down to 10 nm, which gives 3.75 um. The latch cannot be drawn below 3.67 um, so the pitch never falls under that, and a narrower array would leave the matrix wider than the array. The latch generator also stops above 4.19 um, where the fixed column tracks no longer land on its device strips.

.. list-table:: Cell sizes, printed by the build (``make build``) at commit 1ea1caa
   :header-rows: 1

   * - cell
     - width (um)
     - height (um)
   * - latch
     - 3.740
     - 3.455
   * - retimer
     - 3.740
     - 10.110
   * - level_shifter
     - 3.740
     - 10.735
   * - driver
     - 3.740
     - 11.910
   * - switch_pair, switch_pair_b0
     - 3.740
     - 16.520
   * - channel_unary, channel_b0
     - 3.740
     - 49.275

- The cells stack into one column with the retimer at the bottom and the level shifter abutted on top. Signals pass between them on Metal2 at three column tracks, 0.5 um either side of the centre and at the centre. The tracks end on the cell edges with a pin there.
- Supply rails run the full width on Metal1 and CLK and CLKB on Metal3, so that the 19 channels of a row join by abutment.
- NWell keeps 0.9 um inside the top and bottom edge of every cell but the retimer's top edge. Two abutted cells then leave the 1.8 um of PWell that NWells of different nets need (NW.b1). Slave B's VDDD well ends 60 nm under the retimer's top edge, where the shifter's substrate ties lie 185 nm above it (NW.f, 240 nm), and the shifter's VDDA well starts 7.6 um higher.
- Each cell carries its own taps, drawn as straight strips by ``pocketarray/primitives/tap_strip.py`` without nBuLay.
- In the retimer slave A is mirrored onto the master and shares its VDDD rail, ntap and NWell, and slave B sits unmirrored on slave A's VSS rail. The master's CLKB stub lands one device step to the left, which crosses the clocks for slave A. Slave B's clock pads lie a latch height above the clock lines and reach them on two Metal4 straps. The master's QB reaches slave B's input on Metal4, and slave A's QB passes slave B on Metal4 to the right track at the top.
- Slave B's VDDD rail cannot meet the master's inside the retimer, because no via stack fits between the clock lines on the master's rail. It meets the shifter's VDDD rail on a Metal4 link at x = 0.355 um instead, and the shifter's VSS rail, which now faces that VDDD rail across the seam, meets the retimer's middle VSS rail on a Metal4 link on the centre track. Each cell draws its half of a link with a via stack on its rail.
- The shifter's two halves are drawn as mirror images about the centre of the pitch, and a unit test holds the base layers to that. The OUT wire is 405 nm longer than the OUTB wire on Metal2. Extraction gives 1.89 fF on OUT and 1.79 fF on OUTB, about 1 % of the bench load.
- The hv devices of the shifter sit in one ThickGateOx band that runs the full width. The input pair keeps 0.86 um from it (the cascode's oxide plus TGO.d).

- The channel (``pocketarray/cells/channel.py``) stacks the retimer, the level shifter, the driver and the switch pair of its unit count, read from their built layouts, so one generator gives all five channels. Signals pass at the column tracks as before. Where two rails of one supply face each other across a seam the gap is filled on Metal1. Where two rails of different nets face each other, the channel opens the seam to the 220 nm of M1.e and bridges the Metal2 tracks across it. With the driver's VSS rail 130 nm inside its edge no seam needs that now.
- The rails of one supply inside the column are not all joined to each other in the channel. The retimer's lower VDDD rail lies between its full-width clock lines on Metal3 and the driver's VDDA rail between Metal2 wires at their least spacing, so no via stack to a strap fits on either. Every rail runs the full pitch, so the rails join along the row, and the matrix must join each supply's rails at the row's end. Every rail carries a pin, and the channel cells, and the retimer for its two VDDD rails, list the supplies as joined by the level above in ``signoff/dac8.toml``.
- The driver places each series pull-up pair (MPA and MPB) as one vertical strip with a shared middle diffusion, turned by 90 degrees, at the two sides of one NWell with the inverter PMOS pair and the ntap between them. The inverter and pull-down NMOS pairs sit below the well and share VSS at the centre line, and the hold pair sits above it with the cell's only ptaps beside it. Each net of the P half carries the same wire as its N half (Direction difference, below).
- The switch pair draws every row as OUTN, GN, SW, GP, OUTP with SW shared on the centre track. Two switch rows of n x 375 nm and two dummy rows of (16 - n) x 375 nm stack on two continuous poly columns, so every channel has the same height. A four-gate row would need 3.62 um of active, more than the 3.54 um that the pitch leaves. OUTP and OUTN leave on 1 um Metal3 lines 240 nm apart, about 0.86 fF of coupling per channel.
- The switch pair's height is set by its 12 um of fingers and the driver's by the 2 um pull-ups. The column is 49.3 um tall against the 30 um that the area plan aims at.

All the cells are clean in DRC, LVS and extraction in the sign-off run (``make signoff`` at commit 948d3bd).

Shifter testbench
-----------------

The shifter testbench (``benches/shifter.sp``) runs the extracted retimer and level shifter joined as in the channel. CLK is an ideal pulse at fclk with 100 ps edges, rising at a quarter of the period, and D toggles once a period, so OUT rises on the first and third falling CLK edges and falls on the second and fourth. Each output is loaded by 10 fF, which stands for the driver's input. The deck measures on the third and fourth falling edges, after the start-up state has been flushed.

It prints, for each direction, the delay from the 50 % point of the falling CLK edge to the output crossing VDDA/2, the worse of OUT and OUTB (delay_rise_ns, delay_fall_ns), and the settled levels just before the next falling edge as a fraction of VDDA (level_high, the lower of the two high outputs, and level_low, the higher of the two low ones). The post script ``pocketarray.measure.lv_terminals`` reads the run's raw file and the extracted cells, walks every sg13_lv device under the deck's instances and prints the largest voltage between any two of its terminals over the whole run (lv_vmax_v), with the device and the time.

Rows of our own in ``signoff/dac8.toml`` hold the results at tt, slow and fast: both delays at most 2 ns, level_high at least 0.95, level_low at most 0.05 and lv_vmax_v at most 1.5 V.

.. list-table:: Sign-off run at commit 89fc94d (``make signoff``)
   :header-rows: 1

   * - corner
     - delay rise (ns)
     - delay fall (ns)
     - level high
     - level low
     - lv_vmax (V)
   * - tt
     - 0.954
     - 0.416
     - 0.99998
     - 8e-8
     - 1.265
   * - slow
     - 1.720
     - 0.804
     - 0.99994
     - 2e-7
     - 1.164
   * - fast
     - 0.613
     - 0.250
     - 0.99999
     - 5e-8
     - 1.367

With the retimer of two slaves (``make signoff`` at commit 1904598) the delays are 0.888 / 0.349, 1.615 / 0.698 and 0.570 / 0.207 ns (rise / fall) at tt, slow and fast, shorter than above because each output now comes one inverter after its storage node, and lv_vmax_v is 1.268, 1.155 and 1.373 V. The levels did not move.

The tightest margin in the table is the rising delay at the slow corner, 0.28 ns under the limit, and 0.38 ns with two slaves. The largest lv terminal voltage is 1.367 V at the fast corner, where VDDD is 1.32 V. It lies between source and drain of the master's QB inverter NMOS at the first rising CLK edge, when QB overshoots VDDD by 47 mV. Every corner's figure is VDDD plus such an overshoot, which is what a hand reading of the circuit expects, since the rails alone put VDDD across the devices that are on.

The post script is compared with a second measurement in ``tests/test_lv_terminals.py``. On one sg13_lv device under a subcircuit with a ramped drain, it finds the same peak drain-to-gate voltage as ngspice's own max measure on the same run, within 0.1 mV.

The planted fault ``tests/faults/halved_cascode.patch`` draws both cascodes at 2 um in place of 4 um, in the design file, so the layout and the schematic agree and LVS still matches. The weaker pull-down fights the loads for longer. In the sign-off run at commit 076b54e (``make signoff``) its rising delay at the slow corner read 3.08 ns, and it was caught by shifter_delay_rise. The falling delay at that corner read 2.05 ns (``signoff sim signoff/dac8.toml shifter`` in a copy of commit 0db5f22 with the same change).

Channel testbench
-----------------

The channel testbench (``benches/channel.sp``) runs the extracted unary and B0 channels side by side from one clock and one D, as in the shifter bench. Each channel's SW is fed by its real source, 16 or 1 extracted unit cells biased as in the zout bench, through a zero-volt source between their drains and SW. OUTP and OUTN go to rload and cload, and an ideal 480 uA into each output stands for 120 units of the other channels, so both sit near mid-scale. The current moves to OUTP on the third falling CLK edge and back to OUTN on the fourth.

For each channel and direction the deck prints the voltage at which GP and GN cross, the peak rise of SW over its level 0.2 ns before the edge, the least current through the zero-volt source over its value before the edge, and the delay from the 50 % point of the falling CLK edge to the gate crossing. The window runs for 0.45 of a clock period. The currents at OUTP and OUTN are not used, because they carry the switches' gate charge (Design review, R11). The post script prints the largest voltage across two terminals of any sg13_lv device of both channels. Rows of our own hold the worst of both channels and both directions at tt, slow and fast: the SW rise at 0.1 V or less, the current at 0.95 of I_channel or more, lv_vmax_v at 1.5 V or less, and the difference between the delays of the two directions (delay_dir_ps) at 60 ps or less (Direction difference, below).

The B0 cascode current is 4 uA. With ngspice's default tolerances its least value over an edge moved by several percent from one set of options to the next, 0.91 at one setting and 0.97 at another on the same schematic, so the deck sets reltol = 1e-5, abstol = 1e-14 and chgtol = 1e-17, where it settles.

.. list-table:: Sign-off run at commit 1904598 (``make signoff``), unary channel
   :header-rows: 1

   * - corner
     - SW (V)
     - crossing (V), up / down
     - SW rise (mV), up / down
     - least current, up / down
     - delay (ns), up / down
     - direction difference (ps)
   * - tt
     - 1.583
     - 0.058 / 0.057
     - 13.0 / 13.0
     - 0.983 / 0.983
     - 2.039 / 2.049
     - 10.0
   * - slow
     - 1.559
     - 0.042 / 0.042
     - 8.4 / 8.4
     - 0.988 / 0.988
     - 3.214 / 3.235
     - 21.0
   * - fast
     - 1.595
     - 0.072 / 0.071
     - 19.0 / 19.0
     - 0.976 / 0.976
     - 1.316 / 1.321
     - 5.3

.. list-table:: The same run, B0 channel
   :header-rows: 1

   * - corner
     - SW (V)
     - crossing (V), up / down
     - SW rise (mV), up / down
     - least current, up / down
     - delay (ns), up / down
     - direction difference (ps)
   * - tt
     - 1.548
     - 0.086 / 0.086
     - 7.1 / 7.2
     - 0.992 / 0.993
     - 2.369 / 2.378
     - 8.9
   * - slow
     - 1.538
     - 0.069 / 0.068
     - 3.9 / 4.0
     - 0.994 / 0.994
     - 3.478 / 3.499
     - 21.0
   * - fast
     - 1.544
     - 0.100 / 0.100
     - 12.9 / 12.9
     - 0.983 / 0.984
     - 1.585 / 1.590
     - 4.3

With the retimer of one slave, at commit 948d3bd, the unary delays were 2.18 / 2.01, 3.41 / 3.16 and 1.40 / 1.30 ns at tt, slow and fast, and the B0 delays 2.52 / 2.33, 3.70 / 3.41 and 1.68 / 1.56 ns.

lv_vmax_v read 1.266, 1.155 and 1.374 V at tt, slow and fast, in the retimer as in the shifter bench.

- The gates cross between 39 and 103 mV. The hand deck's threshold with body effect at tt is 1.175 V, so a switch turns off once its gate passes SW - 1.175 V = 0.41 V, four times the highest crossing. The rows on SW and on the cascode current show the same at every corner, since a switch that turned off early would let SW rise.
- The tightest row is the cascode current at the fast corner, 0.976 for the unary channel falling back to OUTN, 0.026 over the limit.
- The B0 channel's SW sits 35 mV below the unary channel's at tt and 51 mV at fast, although its switches are scaled with its current. They are 0.375 um fingers against 6 um, and we take the difference to come from the models' width dependence. No run has separated it.
- The B0 delay is 0.3 ns longer than the unary delay. A likely cause is that its dummies, with source and drain at VDDA, stay inverted up to about 2 V on the gate, so GP and GN carry more charge above the turn-off region than in the unary channel. This was not checked by a run of its own. The matrix bench measures the delay of every channel, and the binary channels' lag there grows in proportion to their dummy width (Skew budget for the matrix, below).

The planted fault ``tests/faults/strong_pullup.patch`` first widened and shortened the two series pull-ups of both driver halves to 0.43 / 1.38 um, about twice the strength, in the design file, so LVS still matches. In ``signoff sim signoff/dac8.toml channel`` on a copy of commit f261fe4 the least current fell to 0.937 at the fast corner. The redrawn driver takes pull-ups no shorter than 1.66 um, and 0.43 / 1.66 um alone left the current at 0.959 (a copy of commit 1904598), inside the row. The fault now also halves the hold nmos to 1 um, which lets the outgoing gate leave VSS earlier, and on a copy of commit 1904598 the least current read 0.948 at fast, with the SW rise at 47 mV. It is caught by channel_current, with little to spare.

Direction difference
--------------------

A step of the channel to OUTP and a step back to OUTN should reach the switch gates equally late. If every step to OUTP comes dt later than a step to OUTN, each code step of the DAC lands early or late by dt/2 with its sign, an error of (dt/2)|dx/dt| on a tone x. Its second harmonic is (dt/2) w 4/(3 pi) of the tone, since |cos| carries 4/(3 pi) at twice its frequency. At the dynamic bench's 6.64 MHz, dt = 60 ps gives 5.3e-4, or -65.5 dB. That is the share that the matrix's skew budget sets aside for the direction difference (Skew budget for the matrix, below), and the row channel_delay_dir holds it: the larger of the two channels' differences, the delay to the gate crossing of a step to OUTP less that of a step to OUTN in size, at 60 ps or less at tt, slow and fast.

The design deck ``benches/channel_stages.sp`` runs the channel bench's stimulus and prints the time of each stage's leading edge in both directions. In a step to OUTP the edges that start the switching are Q rising, OUTB falling, XP rising and GP falling, and in a step back they are QB rising, OUT falling, XN rising and GN falling. It runs on the schematics (``make design-channel_stages CORNER=tt``) or on the extracted cells (``NETLISTS=build/extracted``).

.. list-table:: Stage differences, step to OUTP less step to OUTN, unary channel at tt, commit 021f4fa (one slave)
   :header-rows: 1

   * - stage
     - schematic (ps)
     - extracted (ps)
   * - Q against QB rising
     - 70.3
     - 84.0
   * - shifter, OUTB against OUT falling
     - 67.3
     - 84.2
   * - driver inverter, XP against XN rising
     - 67.1
     - 114.0
   * - switch gate, GP against GN falling to VDDA/2
     - 67.2
     - 179.1
   * - gate crossing
     - 67.6
     - 167.1

Two causes add up. On the schematic the whole difference is the slave latch's: QB came one inverter before Q, and the shifter's leading edge was started by Q in one direction and by QB in the other. The extracted cells add 95 ps in the driver, whose P half carried more wire than its N half (XP 3.1 fF against XN 2.0 fF, of which 1.38 fF against 0.66 fF to the gate that it drives, and GP 6.1 fF against GN 5.3 fF).

- The retimer now has two slaves (Circuit, above), so Q and QB each come one inverter after a storage node, and both nodes are written at the same edge. The retimer grew from 6.44 um to 10.11 um and the channel from 45.6 um to 49.3 um.
- The driver was redrawn so that each net of the P half carries the same wire as its N half. The two inverter pmos stay stacked, since side by side they do not fit the pitch. The INP pmos now drains to its own side and takes VDDA over a bridge from the INN pmos source. The input and X tracks of both halves end at one height, a VDDA line above the INP pad matches the rail below the INN pad, and the cross lines sit in the middle of the upper pull-up gates. Extraction gives XP / XN 2.26 / 2.27 fF and GP / GN 5.75 / 5.70 fF in channel_unary. A unit test traces both halves of the drawn cell and holds their wire to equal area and perimeter on every layer up to Metal2.

.. list-table:: Stage differences after the change, extracted cells (``make design-channel_stages NETLISTS=build/extracted``, commit 1ea1caa)
   :header-rows: 1

   * - stage
     - tt (ps)
     - slow (ps)
     - fast (ps)
   * - Q against QB rising
     - -7.0
     - -11.3
     - -4.1
   * - shifter
     - -11.1
     - -20.2
     - -6.2
   * - driver inverter
     - -12.5
     - -23.5
     - -6.9
   * - switch gate
     - -10.8
     - -22.2
     - -5.7
   * - gate crossing, unary / B0
     - -11.2 / -10.2
     - -23.0 / -23.1
     - -6.1 / -5.1

The channel bench in the sign-off run at commit 1904598, after slave B's clock straps moved apart for the clock buffer's sake (Switch matrix note), gives 10.0, 21.0 and 5.3 ps for the unary channel and 8.9, 21.0 and 4.3 ps for B0 at tt, slow and fast, which puts the second harmonic at -81.1, -74.6 and -86.6 dB. With one slave, the 167, 258 and 105 ps of the unary channel gave -56.6, -52.8 and -60.6 dB. On the schematic the two directions now agree within 0.7 ps at every corner. What is left on the extracted cells comes before the driver. QB's wire to the top of the retimer passes slave B on Metal4 and carries 2.44 fF against Q's 1.24 fF, which makes QB 7 ps late at tt, and the shifter adds 4 to 9 ps more in the same sense, which we have not traced. A step to OUTN therefore arrives a little late.

The planted fault ``tests/faults/slow_qb.patch`` takes the retimer's QB from slave B's second inverter in place of slave A's first, in the schematic and the layout alike, so LVS still matches and QB again comes one inverter after Q. In a copy of commit 11bc71f with the patch, the stage deck on the extracted cells gave a direction difference of 94, 166 and 58 ps at tt, slow and fast, so channel_delay_dir fails at tt and slow.

Crossings
---------

The same bench was run once outside CI at the nine crossings of the specification's ranges (``signoff sim signoff/crossings.toml shifter`` at commit 22c03ac). Every crossing met every row.

.. list-table::
   :header-rows: 1

   * - crossing
     - delay rise (ns)
     - delay fall (ns)
     - level high
     - lv_vmax (V)
   * - tt
     - 0.954
     - 0.416
     - 0.99998
     - 1.265
   * - ss, -40 C, 2.97 V / 1.08 V
     - 1.521
     - 0.772
     - 0.99997
     - 1.187
   * - ff, 85 C, 2.97 V / 1.08 V
     - 1.044
     - 0.448
     - 0.99996
     - 1.127
   * - ss, -40 C, 3.63 V / 1.08 V (split)
     - 1.706
     - 1.004
     - 0.99998
     - 1.187
   * - ff, 85 C, 2.97 V / 1.32 V (split)
     - 0.819
     - 0.261
     - 0.99996
     - 1.358
   * - ss, 85 C, 2.97 V / 1.08 V, bcs
     - 1.720
     - 0.804
     - 0.99994
     - 1.164
   * - ff, -40 C, 3.63 V / 1.32 V, wcs
     - 0.613
     - 0.250
     - 0.99999
     - 1.367
   * - sf
     - 0.990
     - 0.461
     - 0.99998
     - 1.269
   * - fs
     - 0.950
     - 0.387
     - 0.99997
     - 1.266

The worse split-supply crossing is ss at -40 C with VDDA 3.63 V and VDDD 1.08 V, where the shifter flips with a rising delay of 1.706 ns and a falling delay of 1.004 ns, the slowest falling edge of all. The slowest rising edge is at ss, 85 C and 2.97 V. level_low stayed under 2e-7 at every crossing.

With the retimer of two slaves the shifter bench was run at the nine crossings again (``signoff sim signoff/crossings.toml shifter`` at commit 4b098ca). Every crossing met every row. The longest rising delay is 1.616 ns at ss, 85 C and 2.97 V, the longest falling delay 0.904 ns at the split crossing ss, -40 C, 3.63 V / 1.08 V, and lv_vmax_v is at most 1.372 V, at ff, -40 C, 3.63 V / 1.32 V.

The channel bench was run at the same nine crossings (``signoff sim signoff/crossings.toml channel`` at commit 7ade5fb). Every crossing met every row. The table gives the worst of both channels and both directions.

.. list-table::
   :header-rows: 1

   * - crossing
     - SW unary / B0 (V)
     - crossing (mV)
     - SW rise (mV)
     - least current
     - delay (ns)
     - lv_vmax (V)
   * - tt
     - 1.580 / 1.545
     - 89
     - 13.6
     - 0.984
     - 2.52
     - 1.267
   * - ss, -40 C, 2.97 V / 1.08 V
     - 1.585 / 1.557
     - 64
     - 9.6
     - 0.983
     - 2.79
     - 1.189
   * - ff, 85 C, 2.97 V / 1.08 V
     - 1.424 / 1.384
     - 77
     - 10.1
     - 0.987
     - 2.95
     - 1.127
   * - ss, -40 C, 3.63 V / 1.08 V (split)
     - 1.735 / 1.704
     - 101
     - 17.3
     - 0.979
     - 2.78
     - 1.189
   * - ff, 85 C, 2.97 V / 1.32 V (split)
     - 1.424 / 1.383
     - 77
     - 10.1
     - 0.981
     - 2.77
     - 1.359
   * - ss, 85 C, 2.97 V / 1.08 V, bcs
     - 1.557 / 1.537
     - 72
     - 8.7
     - 0.989
     - 3.70
     - 1.166
   * - ff, -40 C, 3.63 V / 1.32 V, wcs
     - 1.591 / 1.540
     - 103
     - 19.9
     - 0.976
     - 1.68
     - 1.370
   * - sf
     - 1.546 / 1.505
     - 99
     - 15.3
     - 0.984
     - 2.62
     - 1.271
   * - fs
     - 1.615 / 1.585
     - 80
     - 11.9
     - 0.983
     - 2.45
     - 1.268

The worst crossing for the channel is ff at -40 C with wcs passives, the fast corner itself, where the cascode current falls to 0.976. The longest delay is 3.70 ns at the slow corner. At ff and 85 C the switch node is lowest, 1.38 V in the B0 channel, and at the split supply with VDDA at 3.63 V it is highest, 1.74 V, where the unit keeps 1.61 Gohm because VDDA is high too.

With the retimer of two slaves and the redrawn driver, the channel bench was run again at the nine crossings (``signoff sim signoff/crossings.toml channel`` at commit 4b098ca). Every crossing met every row, the new channel_delay_dir among them.

.. list-table::
   :header-rows: 1

   * - crossing
     - direction difference, unary / B0 (ps)
     - least current
     - SW rise (mV)
     - delay (ns)
     - lv_vmax (V)
   * - tt
     - 11.2 / 10.2
     - 0.983
     - 13.0
     - 2.38
     - 1.267
   * - ss, -40 C, 2.97 V / 1.08 V
     - 23.9 / 22.6
     - 0.982
     - 9.3
     - 2.62
     - 1.164
   * - ff, 85 C, 2.97 V / 1.08 V
     - 10.5 / 9.8
     - 0.987
     - 9.8
     - 2.81
     - 1.134
   * - ss, -40 C, 3.63 V / 1.08 V (split)
     - 25.6 / 25.0
     - 0.979
     - 16.5
     - 2.64
     - 1.163
   * - ff, 85 C, 2.97 V / 1.32 V (split)
     - 6.0 / 4.7
     - 0.982
     - 9.8
     - 2.64
     - 1.368
   * - ss, 85 C, 2.97 V / 1.08 V, bcs
     - 23.0 / 23.1
     - 0.988
     - 8.4
     - 3.50
     - 1.155
   * - ff, -40 C, 3.63 V / 1.32 V, wcs
     - 6.1 / 5.1
     - 0.976
     - 19.0
     - 1.59
     - 1.372
   * - sf
     - 10.4 / 9.5
     - 0.984
     - 14.7
     - 2.48
     - 1.269
   * - fs
     - 12.2 / 10.9
     - 0.983
     - 11.5
     - 2.30
     - 1.266

The largest direction difference is 25.6 ps, in the unary channel at the split crossing ss, -40 C, VDDA 3.63 V and VDDD 1.08 V, where the retimer is slowest against the rest. In every run a step to OUTN is the later one. By the formula above 25.6 ps puts the second harmonic at -72.9 dB at 6.64 MHz.

Skew
----

100 mismatch samples of the shifter bench at tt, with seeds 1 to 100 (``signoff sim signoff/dac8.toml shifter --corner tt --samples 100`` at commit 89fc94d), give the spread of the delay between channels, since each sample is one channel's devices.

.. list-table:: Delay from the falling CLK edge at tt, 100 samples
   :header-rows: 1

   * - edge
     - mean (ps)
     - sigma (ps)
   * - OUT rising
     - 953.6
     - 14.2
   * - OUTB rising
     - 870.5
     - 11.1
   * - OUT falling
     - 336.4
     - 5.7
   * - OUTB falling
     - 416.3
     - 7.7

The falling edges, which will turn the switches on, spread least. We take the largest sigma, 14.2 ps, for the estimate.

A channel whose edge is late by t_i adds an error pulse of area I_i t_i each time it switches. For a full-scale tone every unary source switches on and off once a period, at phases set by its code threshold. With independent skews of sigma s_t, each harmonic of the error has an rms amplitude of (s_t / T) sqrt(2 sum I_i^2), against a fundamental of A I_LSB / 2, where A = 127.5 LSB is the tone's amplitude and T its period. A timing spur therefore lies below the carrier by

    spur / carrier = (2 f_out s_t / A) sqrt(2 sum (I_i / I_LSB)^2) = 1.39 f_out s_t,

with sum (I_i / I_LSB)^2 = 15 x 16^2 + 8^2 + 4^2 + 2^2 + 1 = 3925. The binary sources switch more often than once a period, but they add less than 3 % to the sum. At f_out = 6.64 MHz and s_t = 14.2 ps this gives 1.3e-4, or 77.7 dBc for a typical spur, and the largest of the harmonics will sit a few dB higher. Against the 50 dB SFDR limit and the 57.4 dB hand value of the static spectrum (Design review, R8), a spur at -77 dBc costs at most 0.8 dB of SFDR even where it adds in phase. The 100 ps of the plan would give 60.7 dBc by the same formula.

This skew covers the retimer and the shifter only. The channel bench measures the whole path to the switch gates. 100 mismatch samples of it at tt, seeds 1 to 100 (``signoff sim signoff/dac8.toml channel --corner tt --samples 100`` at commit 948d3bd, 7 min 51 s on 8 cores), give the following. Every sample met every channel row, with the least cascode current at 0.982 and the largest SW rise at 39 mV.

.. list-table:: Delay from the falling CLK edge to the gate crossing at tt, 100 samples
   :header-rows: 1

   * - channel, direction
     - mean (ns)
     - sigma (ps)
   * - unary, to OUTP
     - 2.175
     - 14.5
   * - unary, to OUTN
     - 2.011
     - 10.0
   * - B0, to OUTP
     - 2.521
     - 21.0
   * - B0, to OUTN
     - 2.328
     - 20.5

The driver adds little spread to that of the retimer and shifter, and the unary channels, which carry almost all of the sum of squares, spread by 14.5 ps at most. By the estimate above this gives 1.34e-4, or 77.5 dBc for a typical spur at 6.64 MHz. Taking the B0 figure of 21.0 ps for every channel gives 74.3 dBc. Both stay far from the 50 dB limit.

The B0 channel is also late on average, by 0.35 ns against the unary channel. That is a systematic skew and not a spread. If every binary channel lagged by as much, the same estimate over the binary weights alone, with a sum of squares of 85, gives 4.7e-4, or 66.6 dBc. The matrix bench measures the delay of all 19 channels, and from them the post script reads 68.5 dBc at tt (Skew budget for the matrix, below), so no trim is needed for the SFDR row.

With the retimer of two slaves and the redrawn driver, 100 mismatch samples of the channel bench at tt, seeds 1 to 100 (``signoff sim signoff/dac8.toml channel --corner tt --samples 100`` at commit 4b098ca, 49 min on 3 cores), give the following. Every sample met the rows on SW rise (largest 38 mV) and cascode current (least 0.982).

.. list-table:: Delay from the falling CLK edge to the gate crossing at tt, 100 samples, two slaves
   :header-rows: 1

   * - channel, direction
     - mean (ns)
     - sigma (ps)
   * - unary, to OUTP
     - 2.038
     - 13.4
   * - unary, to OUTN
     - 2.051
     - 11.4
   * - B0, to OUTP
     - 2.366
     - 19.4
   * - B0, to OUTN
     - 2.379
     - 19.9

The unary sigma of 13.4 ps gives 1.24e-4, or 78.2 dBc for a typical spur at 6.64 MHz by the estimate above, and 19.9 ps for every channel 74.7 dBc. The spread is that of the earlier retimer, since each slave is the same latch.

A channel's own direction difference spreads too. Over the 100 samples the unary channel's step to OUTP less its step to OUTN has a mean of -13.2 ps and a sigma of 18.2 ps, and delay_dir_ps, the larger of the two channels' differences in size, reaches 78 ps. Seven of the 100 samples read more than 60 ps. The row channel_delay_dir is held at the nominal corners only. The random part differs from channel to channel and acts as skew, not as a common second harmonic: it is part of each direction's sigma above, and the harmonic follows the mean over the unary channels, whose sigma is 18.2 / sqrt(15) = 4.7 ps about the -13 ps.

Skew budget for the matrix
~~~~~~~~~~~~~~~~~~~~~~~~~~

The matrix bench gives every channel the same D and measure the delay of each of the 19 channels from the falling CLK edge to its gate crossing. Its post script ``pocketarray.measure.skew`` turns those delays into the spur that they put beside the tone of the dynamic bench. A channel of n units that switches d late leaves the differential output at its old value for d, an error pulse of area 2 n I_LSB d. The script takes the 128 codes of the dynamic bench (17 cycles, amplitude 127.5 LSB), finds every switching event, takes each channel's delay against the mean of the unary channels, and sums the exact Fourier series of the pulses over the record. It prints the tone (255 I_LSB differential) over the largest error line from bin 1 to fs/2, the tone's own bin left out, as skew_sfdr_db for each direction and the worse of the two. Its tests hold a delay common to all channels against the hand value of the staircase's carrier times omega d, a doubled skew at 6.0 dB less, a case just under and just over 60 dB, and refusals of a missing, doubled or garbled delay.

The limit comes from the SFDR row. The ideal codes already put the largest spur at 57.4 dB (Design review, R8), 1.35e-3 of the tone. If the other errors add in phase with it, 50 dB (3.16e-3) leaves them 1.81e-3. A direction difference of 60 ps in every channel takes 5.6e-4 (Design review, R12), and we keep 2.5e-4 for the static mismatch of the currents, which leaves 1.0e-3, or 60 dB, for the skew between channels. The row matrix_skew holds skew_sfdr_db at 60 dB or more at tt, slow and fast.

A bare spread of the delays is not held, because it says little about the spur. With every event of every channel in phase, a spread D can give at most f_out E D / 127.5, where E = 542.7 is the unit-weighted number of switching events in one period of the tone (two for each unary line, and 74, 74, 58 and 62 in the 17 periods for B3 to B0). For 60 dB that allows only 35 ps, while the matrix bench on the extracted dac8_matrix at tt (``signoff sim signoff/dac8.toml matrix`` at commit 3190228) gives the 15 unary channels within 26 ps of each other and B3, B2, B1 and B0 late by 164, 259, 308 and 318 ps on the up step. That is a spread of 342 ps, yet the post script reads 68.5 dB from those delays, because the late channels carry few units. The figures of all three corners are in the Switch matrix note.

The lag grows with the width of each binary channel's dummy fingers, from 164 ps at 6 um of dummy to 318 ps at 11.25 um (tt, up step), in proportion within 7 %. The dummies sit with source and drain at VDDA, so their channel stays inverted down to about VDDA less a threshold, while a real switch turns off 0.4 V above VSS (note Switch pair). A falling gate of a binary channel therefore carries the dummy's channel charge over most of its swing, and it crosses later. The 68.5 dB leaves 8.5 dB against the row, and a fix would belong to the switch pair.

Planned core area
~~~~~~~~~~~~~~~~~

The floorplan code (``pocketarray.floorplan.core_plan``, ``make floorplan``) reads the built array, matrix and bias and plans the bounding box of dac8_core for each place of the bias. At commit 1ea1caa it prints:

.. list-table::
   :header-rows: 1

   * - part
     - width (um)
     - height (um)
     - area (um2)
   * - dac8_array
     - 71.180
     - 72.800
     - 5,181.9
   * - dac8_matrix
     - 74.800
     - 49.275
     - 3,685.8
   * - bias
     - 31.640
     - 6.610
     - 209.1
   * - dac8_core, planned, bias under the matrix
     - 74.800
     - 133.685
     - 9,999.6

The plan takes a bus strip of 5 um between the array and the matrix and puts the bias under the matrix, against the 20,000 um2 of the core_area row. The bias beside the matrix would make the box 106.44 um wide and 13,526 um2. The retimer's second slave added 3.67 um to the matrix and 275 um2 to the core. The matrix is wider than the array by the clock buffer's column, so the core is 3.62 um wider than the array. The earlier plan with a planned matrix of 77.80 um, which allowed a strip of supply straps, gave 10,115 um2. The built matrix joins its supplies over the buffer column and needs no strip.

Known limits
------------

- In the shifter bench a 10 fF load stands for the driver, and the channel bench has the real one. The clock is ideal with 100 ps edges in both, and the clock buffer's edges will move the delays.
- The channel cells are checked in DRC with the retimer, shifter, driver and switch pair stacked, but signoff checks side-by-side abutment only for row cells, so no committed run puts two channels next to each other. Runs outside the repository put six switch pairs of both sizes side by side, and a shifter with the driver two channels wide, and both were clean. dac8_matrix, with all 19 channels side by side, is clean in DRC and LVS (Switch matrix note).
- The supply rails inside a channel are joined only along the row (Layout above). dac8_matrix joins them over its buffer column, and the channel's own LVS and benches take the pieces of VDDD, VDDA and VSS as one net each.
- The column is 49.3 um tall against an aim of about 30 um. The switch pair's 12 um of fingers stand in two-gate rows, and the 2 um pull-ups of the driver take 5.1 um. A row of three gates, or switch fingers turned by 90 degrees, would save some 4 um.
- The lower NMOS rows of the driver reach their ptaps through about 8 um of substrate. DRC has no rule against it.
- Each switch gate is contacted at one end only, so the far ends of the dummies lie about 14 um of poly away.
- The zout, static and channel benches take VB and VCAS from the extracted bias cell since commit c120b36. The channel figures above and the crossings were taken with the earlier stand-in bias, an ideal 4 uA into a unit in diode connection and a long PMOS diode for VCAS. A run at commit c120b36 with the bias cell (``signoff sim signoff/dac8.toml channel``) met every channel row, with the least cascode current at 0.976 and the largest SW rise at 20 mV, both at fast.
- The SW strap of the switch pair is 290 nm of Metal2 for 64 uA. It was not sized against the kit's current-density figures, which we could not read on this machine.
- The extracted shifter keeps each input device as two 1 um fingers, which LVS merges.
- The ntap of the shifter and each cascode gate have one contact.
- Antenna rules are not run by signoff.
