* level shifter of a dac8 channel, VDDD logic in, VDDA logic out
.subckt level_shifter IN INB OUT OUTB VDDD VDDA VSS
XMin_p A IN VSS VSS sg13_lv_nmos w={{ level_shifter.w_input_um | um }} l={{ level_shifter.l_input_um | um }} ng=1
XMin_n B INB VSS VSS sg13_lv_nmos w={{ level_shifter.w_input_um | um }} l={{ level_shifter.l_input_um | um }} ng=1
XMcas_p OUTB VDDD A VSS sg13_hv_nmos w={{ level_shifter.w_cascode_um | um }} l={{ level_shifter.l_cascode_um | um }} ng=1
XMcas_n OUT VDDD B VSS sg13_hv_nmos w={{ level_shifter.w_cascode_um | um }} l={{ level_shifter.l_cascode_um | um }} ng=1
XMload_p OUTB OUT VDDA VDDA sg13_hv_pmos w={{ level_shifter.w_load_um | um }} l={{ level_shifter.l_load_um | um }} ng=1
XMload_n OUT OUTB VDDA VDDA sg13_hv_pmos w={{ level_shifter.w_load_um | um }} l={{ level_shifter.l_load_um | um }} ng=1
.ends level_shifter
