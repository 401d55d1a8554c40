* dac8 switch matrix: 19 channels in the order of the array's source buses, and the clock buffer
.subckt dac8_matrix {{ ports | join(" ") }}
{% for channel in channels %}
X{{ channel.source }} {{ channel.data }} CK CKB {{ channel.node }} OUTP OUTN VDDD VDDA VSS {{ channel.cell }}
{% endfor %}
XBUFFER CLK CK CKB VDDD VSS clock_buffer
.ends dac8_matrix
{% for variant in variants %}

* {{ variant.cell }}: retimer, level shifter, driver and switch pair of a dac8 channel of {{ variant.units }} units
.subckt {{ variant.cell }} D CLK CLKB SW OUTP OUTN VDDD VDDA VSS
XRETIMER D CLK CLKB Q QB VDDD VSS retimer
XSHIFTER Q QB OUT OUTB VDDD VDDA VSS level_shifter
XDRIVER OUTB OUT GP GN VDDA VSS driver
XSWITCH SW GP GN OUTP OUTN VDDA {{ variant.switch_cell.cell }}
.ends {{ variant.cell }}

{% with cell=variant.switch_cell.cell, finger_um=variant.switch_cell.finger_um, dummy_um=variant.switch_cell.dummy_um %}
{% include "switch_pair.spice.j2" %}
{% endwith %}
{% endfor %}

{% include "retimer.spice.j2" %}

{% include "level_shifter.spice.j2" %}

{% include "driver.spice.j2" %}

{% include "clock_buffer.spice.j2" %}
