* PMOS switch pair of a dac8 channel, steering SW to OUTP or OUTN
.subckt {{ cell }} SW GP GN OUTP OUTN VDDA
XMsw_n1 OUTN GN SW VDDA sg13_hv_pmos w={{ finger_um | um }} l={{ switch.l_um | um }} ng=1
XMsw_n2 OUTN GN SW VDDA sg13_hv_pmos w={{ finger_um | um }} l={{ switch.l_um | um }} ng=1
XMsw_p1 OUTP GP SW VDDA sg13_hv_pmos w={{ finger_um | um }} l={{ switch.l_um | um }} ng=1
XMsw_p2 OUTP GP SW VDDA sg13_hv_pmos w={{ finger_um | um }} l={{ switch.l_um | um }} ng=1
{% if dummy_um %}
XMdum_n1 VDDA GN VDDA VDDA sg13_hv_pmos w={{ dummy_um | um }} l={{ switch.l_um | um }} ng=1
XMdum_n2 VDDA GN VDDA VDDA sg13_hv_pmos w={{ dummy_um | um }} l={{ switch.l_um | um }} ng=1
XMdum_p1 VDDA GP VDDA VDDA sg13_hv_pmos w={{ dummy_um | um }} l={{ switch.l_um | um }} ng=1
XMdum_p2 VDDA GP VDDA VDDA sg13_hv_pmos w={{ dummy_um | um }} l={{ switch.l_um | um }} ng=1
{% endif %}
.ends {{ cell }}
