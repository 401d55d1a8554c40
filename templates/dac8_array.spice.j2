* current-source array of dac8: 18 x 18 unit cells placed by the committed unit map
.subckt dac8_array VDDA VSS VB VCAS U1 U2 U3 U4 U5 U6 U7 U8 U9 U10 U11 U12 U13 U14 U15 B3 B2 B1 B0
{% for line in sites %}
{% for row, col, name in line %}
XU_{{ row }}_{{ col }} {{ name if name.startswith(("U", "B")) else "VDDA" }} VB VCAS VDDA unit_cell
{% endfor %}
{% endfor %}
.ends dac8_array

{% include "unit_cell.spice.j2" %}
