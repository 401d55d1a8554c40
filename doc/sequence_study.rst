Switching order and gradient study
==================================

The unit map of dac8_array places a source name at each of 18 x 18 sites. The
outer ring holds dummies. The 16 x 16 active array inside it is split into
four 8 x 8 quadrants, and each quadrant into a 4 x 4 array of slots of 2 x 2
units (quads). Unary source Uk owns one quad in every quadrant, and the four
quads sit mirrored about both centre lines of the array. The 16th slot of each
quadrant holds the binary quad, mirrored in the same way.

- The unit row of the binary quad nearer the array centre holds two B3 units.
- The outer unit row holds B2 next to the vertical centre line and one odd unit
  at the outer column. The odd unit is B1 in the bottom-left and top-right
  quadrants, B0 in the bottom-right quadrant and the spare in the top-left one.
- A row through the binary quads therefore carries three unary sources plus
  B2, B1 and B0, six source nets in all. Every other row carries four.

One quadrant's slot order defines the whole map, and the other three quadrants
follow by mirroring. ``pocketarray.sequence`` builds the map, and
``python -m pocketarray.sequence --write designs/dac8_map.txt`` writes the
committed table that the array generator reads.

Chosen order
------------

The order is found by a seeded search over the 16 slots of one quadrant (the
Q2 random walk). Each of 8 starts takes a random order and then tries 1500
random swaps of two slots, keeping a swap when the worst INL of the gradient
model below does not grow. The best order of the eight starts is kept. The
search is deterministic and took under 2 s on one core. The eight starts ended
between 0.057 and 0.059 LSB.

The table gives the switching position of each slot of the bottom-left
quadrant, drawn as in the layout. Position k is Uk, and 16 is the binary quad.
The array centre lies beyond the top-right corner of this table.

.. list-table:: Chosen order of the bottom-left quadrant
   :header-rows: 0

   * - 16
     - 12
     - 7
     - 9
   * - 14
     - 4
     - 13
     - 3
   * - 2
     - 6
     - 10
     - 1
   * - 8
     - 11
     - 5
     - 15

Gradient model
--------------

Each active unit carries a current of 1 + e, where e is its relative error.
Unit positions are the unit centres on a pitch of 3.51 um along x and 3.59 um
along y, so distances are real and the quadratic field is not circular in unit
steps.

- Linear fields at 13 angles from 0 to 180 degrees in steps of 15 degrees.
- One quadratic field, the squared distance from the array centre.
- Each linear field plus the quadratic field, both first scaled to the peak,
  then added and scaled again as a whole.

Every field is shifted to zero mean over the 16 x 16 active units and scaled
so that its largest deviation from that mean is the peak, 0.008 for the
design. Dummies and the spare never count. At code n the unary sources U1 to
U(n / 16) are on, and B3 to B0 follow bits 3 to 0. INL is taken against the
line through codes 0 and 255, in LSB of that line, and the figure of a map is
the worst magnitude over all 256 codes and all 27 fields.

Results
-------

.. list-table:: Worst INL at a peak of 0.8 %, LSB
   :header-rows: 1

   * - map
     - linear
     - quadratic
     - both
     - worst field
   * - q2, searched, split
     - 0.008
     - 0.057
     - 0.031
     - quadratic
   * - sequential slots, split
     - 0.002
     - 0.280
     - 0.140
     - quadratic
   * - centroid slots, split
     - 0.008
     - 0.073
     - 0.039
     - quadratic
   * - row, unsplit
     - 0.542
     - 0.181
     - 0.288
     - linear 90 deg

The centroid order takes the slots by distance from the array centre,
alternately the nearest and the farthest left, with the binary quad last. The
row map gives each unary source a whole active row, U1 at the bottom, and puts
the binary units in the top row.

In the split maps a linear field cancels in every unary source and in B3, B2
and B1, so the small linear figures come from the single B0 unit. The order
acts only through the quadratic field. The row map has no such cancellation
and misses the 0.5 LSB limit under a linear field along y, by 0.042 LSB. This
is the planted fault of the row-sequential order.

The figures under "both" are about half of the larger part alone, because the
sum of the two fields is scaled back to the peak. The first estimate in the
pocketarray architecture (Array and switching order) gave 0.58 LSB for the row
map with both fields. Our model gives 0.288 LSB
there, so the row map fails through the linear field alone. The other first
estimates (0.54, 0.28 and 0.07 LSB) compare with 0.542, 0.280 and 0.057 LSB.

.. figure:: sequence_study.png

   The chosen map (left, ring and spare blank) and the INL of each map under
   its worst field (right).

The figures and the plot come from ``.venv/bin/python -m pocketarray.sequence
--study`` and ``.venv/bin/python -m pocketarray.sequence --plot
doc/sequence_study.png``, run at commit ca211de on a clean working tree. The
plot file written there is byte for byte the committed one.
