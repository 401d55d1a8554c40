{% include "channel_body.spice.j2" %}

{% include "retimer.spice.j2" %}

{% include "level_shifter.spice.j2" %}

{% include "driver.spice.j2" %}

{% with cell=switch_cell.cell, finger_um=switch_cell.finger_um, dummy_um=switch_cell.dummy_um %}
{% include "switch_pair.spice.j2" %}
{% endwith %}
