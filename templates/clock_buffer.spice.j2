* clock buffer of the dac8 matrix: CK follows CLK through four inverters, CKB through three and a pass gate
.subckt clock_buffer CLK CK CKB VDDD VSS
{% set l = clock_buffer.l_um | um %}
XMin_n IN_N CLK VSS VSS sg13_lv_nmos w={{ clock_buffer.w_input_n_um | um }} l={{ l }} ng=1
XMin_p IN_N CLK VDDD VDDD sg13_lv_pmos w={{ clock_buffer.w_input_p_um | um }} l={{ l }} ng=1
XMsplit_n A1 IN_N VSS VSS sg13_lv_nmos w={{ clock_buffer.w_split_n_um | um }} l={{ l }} ng=1
XMsplit_p A1 IN_N VDDD VDDD sg13_lv_pmos w={{ clock_buffer.w_split_p_um | um }} l={{ l }} ng=1
XMpass_n B1 VDDD IN_N VSS sg13_lv_nmos w={{ clock_buffer.w_pass_n_um | um }} l={{ l }} ng=1
XMpass_p B1 VSS IN_N VDDD sg13_lv_pmos w={{ clock_buffer.w_pass_p_um | um }} l={{ l }} ng=1
XMpre_a_n A2 A1 VSS VSS sg13_lv_nmos w={{ clock_buffer.w_pre_n_um | um }} l={{ l }} ng=1
XMpre_a_p A2 A1 VDDD VDDD sg13_lv_pmos w={{ clock_buffer.w_pre_p_um | um }} l={{ l }} ng=1
XMpre_b_n B2 B1 VSS VSS sg13_lv_nmos w={{ clock_buffer.w_pre_n_um | um }} l={{ l }} ng=1
XMpre_b_p B2 B1 VDDD VDDD sg13_lv_pmos w={{ clock_buffer.w_pre_p_um | um }} l={{ l }} ng=1
XMdrv_a_n CK A2 VSS VSS sg13_lv_nmos w={{ clock_buffer.w_driver_n_um | um }} l={{ l }} ng=1
XMdrv_a_p CK A2 VDDD VDDD sg13_lv_pmos w={{ clock_buffer.w_driver_p_um | um }} l={{ l }} ng=1
XMdrv_b_n CKB B2 VSS VSS sg13_lv_nmos w={{ clock_buffer.w_driver_n_um | um }} l={{ l }} ng=1
XMdrv_b_p CKB B2 VDDD VDDD sg13_lv_pmos w={{ clock_buffer.w_driver_p_um | um }} l={{ l }} ng=1
.ends clock_buffer
