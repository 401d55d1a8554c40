Channel: retimer and level shifter
==================================

A dac8 channel is a narrow column below the array that turns one decoded bit into the gate drive of one switch pair. This note covers its first two stages, which are built: the retimer, which holds the bit for a clock period and hands it on at the falling edge of CLK, and the level shifter, which takes it from the 1.2 V domain (VDDD) to the 3.3 V domain (VDDA). The driver and the switch pair that follow are not built yet.

The segmented DAC paper (Section III.C) places its latches after the level shifter, in the high-voltage domain. Our latches are sg13_lv devices, which are rated for 1.5 V, so they run from VDDD and sit ahead of the shifter. Any spread of the shifter's delay between channels is then timing skew at the output, and it is measured below.

Circuit
-------

The latch is a static CMOS latch with transmission gates. An input gate passes D to the storage node while CLK is high, an inverter makes QB and a second inverter makes Q, and a feedback gate closes the loop from Q while CLK is low. The retimer is two latches. The master is transparent while CLK is high and the slave, with CLK and CLKB swapped, while CLK is low, so the new bit leaves on the falling edge. Q and QB both come from inverter outputs, and QB leads Q by one inverter delay.

The level shifter has an sg13_lv NMOS input pair driven by Q and QB. An sg13_hv_nmos cascode with its gate at VDDD sits on each input drain, so the input drains stay below VDDD less a threshold and no sg13_lv device sees VDDA. Cross-coupled sg13_hv_pmos loads pull the outputs to VDDA. OUT follows Q.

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

latch has the same ports as retimer.

Layout
------

Every cell of the column is exactly one channel pitch wide. ``pocketarray.floorplan`` takes the pitch from the built dac8_array, its bounding box over 19 channels rounded down to 10 nm, which gives 3.75 um. The latch cannot be drawn below 3.67 um, so the pitch never falls under that, and a narrower array would leave the matrix wider than the array. The latch generator also stops above 4.19 um, where the fixed column tracks no longer land on its device strips.

.. list-table:: Cell sizes, printed by the build at commit 89fc94d
   :header-rows: 1

   * - cell
     - width (um)
     - height (um)
   * - latch
     - 3.750
     - 3.455
   * - retimer
     - 3.750
     - 6.440
   * - level_shifter
     - 3.750
     - 10.735

- The cells stack into one column with the retimer at the bottom and the level shifter abutted on top. Signals pass between them on Metal2 at three column tracks, 0.5 um either side of the centre and at the centre. The tracks end on the cell edges with a pin there.
- Supply rails run the full width on Metal1 and CLK and CLKB on Metal3, so that the 19 channels of a row join by abutment.
- NWell keeps 0.9 um inside the top and bottom edge of every cell. Two abutted cells then leave the 1.8 um of PWell that NWells of different nets need (NW.b1). The VDDD well of the latches and the VDDA well of the shifter loads are such a pair.
- Each cell carries its own taps, drawn as straight strips by ``pocketarray/primitives/tap_strip.py`` without nBuLay.
- In the retimer the slave is mirrored onto the master and shares its VDDD rail, ntap and NWell. The master's CLKB stub lands one device step to the left, which crosses the clocks for the slave.
- The shifter's two halves are drawn as mirror images about the centre of the pitch, and a unit test holds the base layers to that. The OUT wire is 405 nm longer than the OUTB wire on Metal2. Extraction gives 1.89 fF on OUT and 1.79 fF on OUTB, about 1 % of the bench load.
- The hv devices of the shifter sit in one ThickGateOx band that runs the full width. The input pair keeps 0.86 um from it (the cascode's oxide plus TGO.d).

All three cells are clean in DRC, LVS and extraction in the sign-off run (``make signoff`` at commit 89fc94d).

Shifter testbench
-----------------

The shifter testbench (``benches/shifter.sp``) runs the extracted retimer and level shifter joined as in the channel. CLK is an ideal pulse at fclk with 100 ps edges, rising at a quarter of the period, and D toggles once a period, so OUT rises on the first and third falling CLK edges and falls on the second and fourth. Each output is loaded by 10 fF, which stands for the driver's input until the driver exists. The deck measures on the third and fourth falling edges, after the start-up state has been flushed.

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

The tightest margin is the rising delay at the slow corner, 0.28 ns under the limit. The largest lv terminal voltage is 1.367 V at the fast corner, where VDDD is 1.32 V. It lies between source and drain of the master's QB inverter NMOS at the first rising CLK edge, when QB overshoots VDDD by 47 mV. Every corner's figure is VDDD plus such an overshoot, which is what a hand reading of the circuit expects, since the rails alone put VDDD across the devices that are on.

The post script is compared with a second measurement in ``tests/test_lv_terminals.py``. On one sg13_lv device under a subcircuit with a ramped drain, it finds the same peak drain-to-gate voltage as ngspice's own max measure on the same run, within 0.1 mV.

The planted fault ``tests/faults/halved_cascode.patch`` draws both cascodes at 2 um in place of 4 um, in the design file, so the layout and the schematic agree and LVS still matches. The weaker pull-down fights the loads for longer. In the sign-off run at commit 076b54e (``make signoff``) its rising delay at the slow corner read 3.08 ns, and it was caught by shifter_delay_rise. The falling delay at that corner read 2.05 ns (``signoff sim signoff/dac8.toml shifter`` in a copy of commit 0db5f22 with the same change).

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

This skew covers the retimer and the shifter only. The driver will add its own, and the channel bench will measure the whole path to the switch gates.

Known limits
------------

- The 10 fF output load stands for the driver, and the clock is ideal with 100 ps edges. The driver's real input and the clock buffer's edges will move the delays.
- Signoff checks abutment only for row cells, so side-by-side copies of the column cells and the retimer under the shifter have not been run through DRC together. The edge margins follow from the rules as the generators write them, and the unit tests hold the pin positions and the well clearances, but no DRC run of abutted copies has been made. The dac8_matrix of a later issue will be checked whole.
- The extracted shifter keeps each input device as two 1 um fingers, which LVS merges.
- The ntap of the shifter and each cascode gate have one contact.
- Antenna rules are not run by signoff.
