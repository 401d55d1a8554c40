Release 0.2
===========

Release 0.2 builds analog computing cells from the primitives of Release 0.1.
Four synapse4 cells feed the membrane of one lif_neuron, and each synapse has
its weight set by its own dac8 (pocketarray architecture, Release 0.2 and
later). None of it is built yet. The parts stand on the pending list as
r0.2:synapse4, r0.2:lif_neuron and r0.2:network_bench.

The rules below answer cases S1 and S2 of Design review, Cases on Release
0.2, which showed that the plan as first written would overstress the sg13_lv oxide and
had no way to carry a dac8 current into a synapse weight.

synapse4
--------

synapse4 is a 4-bit current-mode synapse built from 15 copies of the dac8 unit
cell (cascode sg13_hv_pmos, 4 uA, ntap strip along one edge), grouped into bits
of 8, 4, 2 and 1 units. Its output current goes to the membrane of the neuron.

- Each bit is steered by an sg13_hv_pmos pair, to the membrane or to VSS, in
  the same way as the switch pair of dac8. The bit current always has a path,
  so the drain of a unit cell never charges toward VDDA.
- No sg13_lv device is placed on a node that the unit cells drive. The gates of
  the steering pairs swing in the VDDA domain, so each bit passes through a
  level shifter like that of the dac8 channel.
- The cell has a current input that scales its unit bias. The input feeds the
  synapse's own bias mirror, which sets VB and VCAS of its 15 units, so the
  synapse current is the 4-bit word times a unit that dac8 sets.
- The current range of that input and the voltage it sits at are set in the
  part's specification table before design starts. With an sg13_hv_nmos diode,
  as at IREF, the input sits at about 0.9 V. Note that dac8 gives up to
  1.02 mA, about 64 times the 16 uA that sets a 4 uA unit in its own bias.

lif_neuron
----------

lif_neuron is a leaky integrate-and-fire neuron. The membrane is a cap_cmim
capacitor with a leak. An sg13_lv comparator watches it and fires a reset
switch that discharges it.

- The membrane is clamped below the 1.5 V rating of the lv oxide at every
  corner, with all four synapses at full scale (240 uA in all) and the reset
  not acting.
- The clamp must hold with VDDD off, so it cannot depend on the comparator,
  the reset or any logic on VDDD.

Network bench
-------------

The bench is a transistor-level run of 4 synapse4 into one lif_neuron, with
one dac8 for each synapse. Its figure is the firing rate, which must follow the
weights within the tolerance of the bench's own specification table, written
before the design starts.

- The bench prints the largest voltage between any two terminals of every
  sg13_lv device, at every corner and also with VDDD at 0 V, and fails above
  1.5 V. The models do not break down, so a firing rate within tolerance shows
  nothing about oxide stress.

Weight path
-----------

dac8 is specified for outputs of 0 to 0.255 V, which is its full scale of
1.02 mA into 250 ohm. The synapse input sits near 0.9 V, beyond that range,
and at that voltage the on switch of dac8 keeps only about 0.4 V across it.

- The dac8 output range is specified and tested up to the voltage of the
  synapse input, at every corner.
- That range is a row of its own, with its own bench, in the project's
  sign-off configuration (signoff/dac8.toml). The locked 0.255 V range and
  the 250 ohm load of every corner stay as they are, because a locked limit
  is never changed.
