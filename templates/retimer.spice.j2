* retimer of a dac8 channel: master latch open while CLK is high, slave while it is low
.subckt retimer D CLK CLKB Q QB VDDD VSS
XMASTER D CLK CLKB M MB VDDD VSS latch
XSLAVE M CLKB CLK Q QB VDDD VSS latch
.ends retimer

{% include "latch.spice.j2" %}
