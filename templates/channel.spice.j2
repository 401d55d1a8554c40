* {{ cell }}: retimer, level shifter, driver and switch pair of a dac8 channel of {{ units }} units
.subckt {{ cell }} D CLK CLKB SW OUTP OUTN VDDD VDDA VSS
XRETIMER D CLK CLKB Q QB VDDD VSS retimer
XSHIFTER Q QB OUT OUTB VDDD VDDA VSS level_shifter
XDRIVER OUTB OUT GP GN VDDA VSS driver
XSWITCH SW GP GN OUTP OUTN VDDA {{ switch_cell.cell }}
.ends {{ cell }}

{% include "retimer.spice.j2" %}

{% include "level_shifter.spice.j2" %}

{% include "driver.spice.j2" %}

{% with cell=switch_cell.cell, finger_um=switch_cell.finger_um, dummy_um=switch_cell.dummy_um %}
{% include "switch_pair.spice.j2" %}
{% endwith %}
