* retimer of a dac8 channel: master latch open while CLK is high, two slaves while it is low
* Each slave gives its QB, one inverter from the node that its input gate writes, so Q and QB change together.
.subckt retimer D CLK CLKB Q QB VDDD VSS
XMASTER D CLK CLKB M MB VDDD VSS latch
XSLAVEA M CLKB CLK HOLDA QB VDDD VSS latch
XSLAVEB MB CLKB CLK HOLDB Q VDDD VSS latch
.ends retimer

{% include "latch.spice.j2" %}
