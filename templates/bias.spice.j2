* bias of dac8: IREF mirrored into a VB reference of four unit cells and a VCAS diode
.subckt bias IREF VB VCAS VDDA VSS
{% for index in range(1, fingers.diode + 1) %}
XMd{{ index }} IREF IREF VSS VSS sg13_hv_nmos w={{ bias.w_mirror_um | um }} l={{ bias.l_mirror_um | um }} ng=1
{% endfor %}
{% for index in range(1, fingers.vb + 1) %}
XMb{{ index }} VB IREF VSS VSS sg13_hv_nmos w={{ bias.w_mirror_um | um }} l={{ bias.l_mirror_um | um }} ng=1
{% endfor %}
{% for index in range(1, fingers.vcas + 1) %}
XMc{{ index }} VCAS IREF VSS VSS sg13_hv_nmos w={{ bias.w_mirror_um | um }} l={{ bias.l_mirror_um | um }} ng=1
{% endfor %}
{% for index in range(1, references + 1) %}
XU{{ index }} VB VB VCAS VDDA unit_cell
{% endfor %}
XMp VCAS VCAS VDDA VDDA sg13_hv_pmos w={{ bias.w_diode_um | um }} l={{ bias.l_diode_um | um }} ng=1
XCb VDDA VB cap_cmim w={{ bias.w_cap_vb_um | um }} l={{ bias.l_cap_um | um }}
XCc VDDA VCAS cap_cmim w={{ bias.w_cap_vcas_um | um }} l={{ bias.l_cap_um | um }}
.ends bias

{% include "unit_cell.spice.j2" %}
