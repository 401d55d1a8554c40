Design review
=============

dac8 is the 8-bit, 4 + 4 segmented current-steering DAC of pocketarray. Its
plan (pocketarray architecture) was broken against concrete cases before any
design work, and the findings are set out in Design review of the dac8 plan,
Findings. We keep each finding here with its severity, the change made to the
plan and the test or run that must show the fault gone.

Built so far are the laygo2 technology, the unit-cell sizing with its Monte
Carlo bench of the extracted unit in the sign-off run, the cascode unit_cell with an ntap tie strip along one edge and
its zout testbench, dac8_array with its unit map, gradient and static
testbenches and own layout check, and the first two stages of a channel,
the retimer and the level shifter with their shifter testbench, and the
driver, the switch pair and the channel column for all five currents with the
channel testbench, the bias cell, and the switch matrix with its clock
buffer and its clock and matrix testbenches, all through sign-off DRC, LVS
and extraction, with eight planted faults. A test that belongs to a later part is
named below as planned and is not built yet.

Findings on the dac8 plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - Every unary source has its quads mirrored about both centre lines, so
       a linear gradient cancels whatever order the 16 slots of a quadrant
       take. The worst slot order reaches about 0.32 LSB and sequential
       slots 0.28 LSB, so the row-sequential fault could not fail
       inl_gradient. The committed order table also kept the patch from
       reaching the drawn array.
     - Critical
     - sequence.py generates the whole 18 x 18 site map. The fault patch
       returns the unsplit row map, and its build (``make map build``)
       regenerates the committed table and the array. The gradient peak is
       taken over the 16 x 16 active units. The margin is thin, and the
       gradient model is left as it is.
     - ``tests/test_sequence.py`` (unsplit row map over 0.5 LSB, searched
       map under 0.1 LSB, sequential split near 0.28 LSB) and the
       row_sequential [[fault]], which read 0.542 LSB against the 0.5 LSB
       limit of spec:inl_gradient. The architecture's first estimate of 0.58 LSB
       with both gradients came out at 0.288 LSB in our model, so the fault
       is caught through the linear gradient alone (switching order and
       gradient study).
   * - R2
     - unit_cell is checked alone for the zout bench but had no NWell tie.
       LU.a of the kit's deck wants every P+ active within 20 um of a tie,
       and the extracted well is an untied net where the schematic has
       VDDA, so DRC and LVS fail. Ties in the array's ring alone would leave
       the centre units about 30 um away.
     - Critical
     - An ntap strip to VDDA runs along one edge of the unit cell, so
       abutted units form tie rows. The reference units of the bias cell are
       the same cell.
     - ``signoff run signoff/dac8.toml``, DRC (LU.a included) and LVS on
       unit_cell, dac8_array and bias, whose four reference units are
       instances of unit_cell with its tie strip.
   * - R3
     - A crossing below VDDA/2 is too high. The switch stops conducting once
       its gate passes SW - \|Vth,sw\|, about 0.2 to 0.3 V at the slow
       corner. With a crossing near 1 V both switches are off for a few
       hundred ps, a unary SW node rises at about 1.3 V/ns and Mcas leaves
       saturation, which misses the glitch row by 2 to 30 times. Because the
       level shifter's falling edge leads, a single inversion also makes
       turn-off lead turn-on.
     - Major
     - The gate crossing is held below SW - \|Vth,sw\| at every corner, and
       each gate is driven through an even number of inversions so that the
       leading edge turns a switch on. Reduced driver rails remain the
       alternative.
     - The channel bench (``benches/channel.sp``) on the extracted unary and
       B0 channels, both directions, with rows of our own on the SW rise
       (0.1 V or less) and on the cascode current (0.95 of I_channel or
       more), in ``make signoff`` at commit 948d3bd. The gates cross at 39 to
       103 mV, SW rises by 20 mV at most and the current stays at 0.976 or
       more. The same bench at the nine crossings (``signoff sim
       signoff/crossings.toml channel`` at commit 7ade5fb) met every row.
       The driver is an inverter and a NOR per gate, rail to rail. settle_ns
       and glitch_pvs on dac8_core are not built yet.
   * - R4
     - The area plan added up the parts, but the core_area row is the
       bounding box. With W along x the array is about 36 um wide and leaves
       under 2 um a channel, and 19 channels of 16 um give a box of about
       28,600 um2 against the 20,000 um2 limit.
     - Major
     - The array and the matrix are given one width. The unit cell is turned
       so that the array is about 70 um by 36 um, the channels are columns
       of about 3.7 um and the bias cell sits beside the matrix, for about
       8,200 um2.
     - The floorplan code (``make floorplan``, ``pocketarray/floorplan.py``)
       prints the width, height and area of the array, the matrix and the
       bias and the planned bounding box of dac8_core, with the bias where
       it adds least, and ``tests/test_floorplan.py`` holds its arithmetic
       against hand values. At commit 1ea1caa it plans dac8_core at 74.80 x
       133.69 um, 10,000 um2, with the bias under the matrix, from the built
       dac8_array (71.18 x 72.80 um, taller than the planned 36 um because
       the unit pitch is 3.59 um in y), dac8_matrix (74.80 x 49.275 um) and
       bias (31.64 x 6.61 um). The area_um2 of the first drawn dac8_core is
       not built yet.
   * - R5
     - At W = 1 um the unit column pitch is about 1.5 um, so a doubled 2 um
       device overlaps the next column and merges diffusions. LVS fails and
       the static bench stops with two sources on one net, which is a crash
       and not a catch.
     - Major
     - The fault patch also widens the pitch of the whole array in the fault
       copy. The drawn unit has its W along y, so it is the row pitch that
       grows, from 3.59 um to 4.62 um. The design keeps its pitch, because a
       design is never made weaker to catch a fault.
     - The doubled_quad [[fault]] (``tests/faults/doubled_quad.patch``). In
       its copy LVS of dac8_array matches, and spec:dnl failed with 3.32 to
       3.84 LSB over 90 samples (sign-off run at commit f5ca5d4). The doubled
       units carry 1.93 times the unit current, so the DNL is below the
       planned 4 LSB (Current-source array, Static testbench).
   * - R6
     - VDDA and VDDD each have their own 10 %. At ss, -40 C, 3.63 V and
       1.08 V the input pair has about 0.33 V of overdrive against the
       strongest PMOS loads and needs about 2.1 times the pull-down of the
       slow corner, so a shifter sized at the slow corner may not flip.
     - Major
     - The split-supply crossings (ss at -40 C with 3.63 V and 1.08 V, ff at
       85 C with 2.97 V and 1.32 V) join the crossing list, and the level
       shifter is sized at the worse of them.
     - The shifter bench on the extracted retimer and level_shifter at the
       nine crossings (``signoff sim signoff/crossings.toml shifter`` at
       commit 22c03ac). At ss, -40 C, 3.63 V and 1.08 V the shifter flips
       fully, with delays of 1.706 ns rising and 1.004 ns falling from the
       falling CLK edge, and at ff, 85 C, 2.97 V and 1.32 V with 0.819 ns
       and 0.261 ns (Channel, Crossings). The channel bench will measure
       the path on to the switch gates once the driver exists.
   * - R7
     - Half an LSB single-ended is 0.5 mV on about 2.3 pF, or about 1.15 fC,
       and 1 fF from a 1.2 V clock net injects more. The last exit from the
       band then falls on the rising CLK edge at 10 ns, the row's limit, for
       a reason other than settling.
     - Major
     - CLK is shielded from OUTP and OUTN by VSS, the band is 0.5 LSB of the
       differential output (1 mV) and the search runs to the next falling
       edge, so feedthrough counts.
     - In dac8_matrix the CK and CKB lines run at 2.6 to 3.8 um and OUTP
       and OUTN at 30.6 to 32.8 um, with the VSS and VDDA rails of the
       level shifter and driver between them, and the sign-off extraction
       at commit 3190228 writes no capacitance between a clock net and an
       output (Switch matrix note). Not built yet is the settling bench on
       the extracted dac8_core at tt, slow and fast, printing settle_ns and
       the peak deviation between 10 and 20 ns.
   * - R8
     - The hand value of 57.4 dB is the spectrum of the 128 codes, while the
       bench measures the staircase resampled at 32 points a period, which
       gives 59.0 dB. The figure also moves between 56.9 and 61.4 dB with
       amplitude and phase.
     - Minor
     - The bench fixes the amplitude at 127.5 LSB and the phase at 0, and
       each path is held against its own hand value.
     - Not built yet. Planned are unit tests of the post script expecting
       57.4 and 59.0 dB within 0.1 dB, each with a case just past.
   * - R9
     - Mirrored binary quads share a quad row, which then carries three
       unary sources plus B2, B1 and B0. That is six source nets where the
       plan allowed four.
     - Minor
     - The unit row pitch has room for six Metal3 source tracks plus VDDA.
     - The array generator counts the source nets of every row and stops
       past six (``tests/test_dac8_array.py``, a row of seven fails), and
       dac8_array is clean in DRC and LVS in ``signoff run
       signoff/dac8.toml``. The committed map puts six nets on one row.
   * - R10
     - The switch node sits 0.25 to 0.7 V above the 1.3 V of the first
       headroom table. A 4 um unary switch put SW at 1.79 V, where the unit
       cell reads 80 Mohm at the slow corner, while the zout bench held the
       drain at 1.3 V and passed.
     - Major
     - The zout bench finds SW from 16 units into the switch pair at full
       scale and holds the unit's drain there. The unary switch is 12 um
       wide, with its NWell at VDDA.
     - ``make signoff`` at commit 948d3bd: SW 1.582, 1.558 and 1.593 V and
       zout 1.61, 0.514 and 1.77 Gohm at tt, slow and fast, and at least
       0.514 Gohm at the nine crossings (``signoff sim
       signoff/crossings.toml zout`` at commit 7ade5fb). SW agrees with a
       hand estimate of Vsg with body effect within 1 mV at tt (``make
       design-switch_hand`` at commit 319cadf). With VB and VCAS from the
       extracted bias cell (commit c120b36): zout 1.30, 0.627 and 1.40 Gohm
       at tt, slow and fast, and at least 0.627 Gohm at the nine crossings.
       The static bench now holds every source net at the switch node of a
       unary channel from the same run, and the sizing's DC run holds the
       drain at 1.58 V.
   * - R11
     - The sum of the currents at OUTP and OUTN carries the switches' gate
       charge, so it dips to 0.78 of I_channel even with an ideal crossover,
       and no driver could meet 0.95 on it.
     - Major
     - The channel bench measures the current through a zero-volt source
       between the unit drains and SW, and the rise of SW. The charge at
       the outputs is left to the glitch row.
     - The channel bench in ``make signoff`` at commit 948d3bd, tt, slow and
       fast, both directions, unary and B0 channels. The least cascode
       current is 0.976 of I_channel, at the fast corner.
   * - R12
     - The two directions of a channel took different times: the gate
       crossing of a step to OUTP came 167, 258 and 105 ps after that of a
       step to OUTN at tt, slow and fast (B0: 191, 293, 122 ps), a second
       harmonic of -56.6 dB at tt and -52.8 dB at slow at 6.64 MHz.
     - Major
     - The slave latch's QB led Q by one inverter (70 ps on the schematic),
       and the driver's P half carried more wire than its N half (95 ps
       more on the extracted cells). The retimer now has two slaves, each
       giving one output one inverter from its storage node, and the driver
       is redrawn with equal wire on both halves (Channel, Direction
       difference).
     - The channel bench's delay_dir_ps, held at 60 ps or less at tt, slow
       and fast by the row channel_delay_dir, and the planted fault slow_qb,
       which puts one inverter back on QB and is caught by that row. The
       channel bench in ``make signoff`` at commit 1904598 gives 10.0,
       21.0 and 5.3 ps at tt, slow and fast, and 25.6 ps at most over the
       nine crossings (commit 4b098ca).
   * - R13
     - No note said when the T and B lines may change, so a register
       on the falling edge of CLK could drive them.
     - Minor
     - The Switch matrix note, Ports, gives the launch edge.
     - None, a change to the notes.

Cases on Release 0.2
--------------------

A second round on the plan raised two cases against the Release 0.2 parts
(pocketarray architecture, Release 0.2 and later). Neither part is built, so
each fix is a rule in the part's description.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - S1
     - synapse4 places sg13_lv switches on the drains of unit cells fed from
       VDDA. With a weight bit at 0 the series switch is off, the bit's 4 to
       32 uA has nowhere to go and the drain charges to about 3.6 V at
       VDDA = 3.63 V, over the 1.5 V rating of the lv oxide. The membrane,
       fed up to 240 uA by four synapses, stays under 1.5 V at the lv
       comparator's gate only while the reset acts (not with VDDD off).
       Models do not break down, so a firing-rate bench would pass.
     - Critical
     - Each bit is steered by an sg13_hv_pmos pair to the membrane or to
       VSS, the membrane is clamped below the lv rating, and the bench
       checks the terminal voltages of every lv device.
     - Not built yet. The rule is written into the part's description
       (doc/release_0_2.rst), and the case stands on the pending list under
       r0.2:synapse4, r0.2:lif_neuron and r0.2:network_bench.
   * - S2
     - synapse4 is 15 unit cells switched 8, 4, 2, 1, so its weight is a
       4-bit word, while dac8 gives one analog current specified for 0 to
       0.255 V. That cannot drive lv switches or serve as VB, and a bias
       input like IREF sits at an hv NMOS Vgs of about 0.9 V, outside the
       range. One dac8 also gives one value at a time, and four synapses
       need four weights held at once.
     - Major
     - synapse4 gets a current input that scales its unit bias, every
       synapse gets its own dac8, and the dac8 output range is specified and
       tested up to that input's voltage.
     - Not built yet. The rule is written into the part's description
       (doc/release_0_2.rst), and the case stands on the pending list under
       r0.2:synapse4 and r0.2:network_bench.

Hand checks
-----------

The numbers are those of the plan: VDDA 3.3 V +-10 %, an lv oxide rated for
1.5 V, a 4 uA unit, VB about 1.4 V below VDDA and a dac8 output of 0 to
0.255 V into 250 ohm.

S1. The bits of synapse4 carry 1, 2, 4 and 8 units, that is 4, 8, 16 and
32 uA. With its series switch off, a bit's cells keep sourcing current until
Mcs and Mcas leave saturation, so the drain ends within a few tens of mV of
VDDA, about 3.6 V at 3.63 V. That is 2.1 V over the rating, or 2.4 times it,
and even at the nominal 3.3 V the node is more than twice the rating. With as
much as 100 fF on the node, the smallest bit passes 1.5 V in
100 fF x 1.5 V / 4 uA = 37.5 ns. The membrane takes up to 4 x 15 x 4 uA = 240 uA and rises at
240 V/us for every pF, so it passes 1.5 V after 6.25 ns for every pF if
the reset does not act. A resistive leak could hold it under 1.5 V only at
6.25 kohm or less, a time constant of 6.25 ns for every pF, which is no
integrator. One simulation backs this. ``make design-lv_stress`` (commit b1056aa) drives
the unit cell at tt with VDDA at 3.63 V into an off sg13_lv NMOS switch whose
other side is held at 0.5 V, and the switch drain settles at 3.626 V.
The case holds, because at the fast corner an off bit puts about
3.6 V on an lv switch and the membrane passes 1.5 V within nanoseconds
whenever the reset does not act.

S2. At full scale dac8 gives 255 x 4 uA x 250 ohm = 0.255 V. That is under
half of the lowest VDDD (0.54 V), so it cannot set an lv switch. VB sits about
1.4 V below VDDA, between 1.57 V at the slow corner and 2.23 V at the fast
corner, 1.3 to 2.0 V above the highest output voltage. A bias input with an hv
NMOS diode sits at about 0.9 V, 3.5 times the specified range. At 0.9 V the on
switch of dac8 keeps about 1.3 - 0.9 = 0.4 V across it against its 0.2 to
0.3 V of overdrive at the slow corner, and the plan's headroom table was worked
at 0.255 V only, so that output voltage needs its own simulation. Four
independent weights need four dac8, about 4 x 8,200 = 32,800 um2 of core.
The case holds, because no output between 0 and 0.255 V can set a 4-bit word,
a bias gate at 1.6 to 2.2 V or an input that sits at 0.9 V, and one dac8
cannot hold four weights.
