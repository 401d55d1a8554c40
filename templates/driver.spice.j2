* switch driver of a dac8 channel, a cross-coupled pair of nor stages on VDDA
.subckt driver INP INN GP GN VDDA VSS
XMP1_p XP INP VDDA VDDA sg13_hv_pmos w={{ driver.w_inv_p_um | um }} l={{ driver.l_inv_um | um }} ng=1
XMN1_p XP INP VSS VSS sg13_hv_nmos w={{ driver.w_inv_n_um | um }} l={{ driver.l_inv_um | um }} ng=1
XMPA_p MP XP VDDA VDDA sg13_hv_pmos w={{ driver.w_pullup_um | um }} l={{ driver.l_pullup_um | um }} ng=1
XMPB_p GP GN MP VDDA sg13_hv_pmos w={{ driver.w_pullup_um | um }} l={{ driver.l_pullup_um | um }} ng=1
XMNA_p GP XP VSS VSS sg13_hv_nmos w={{ driver.w_pulldown_um | um }} l={{ driver.l_pulldown_um | um }} ng=1
XMNB_p GP GN VSS VSS sg13_hv_nmos w={{ driver.w_hold_um | um }} l={{ driver.l_hold_um | um }} ng=1
XMP1_n XN INN VDDA VDDA sg13_hv_pmos w={{ driver.w_inv_p_um | um }} l={{ driver.l_inv_um | um }} ng=1
XMN1_n XN INN VSS VSS sg13_hv_nmos w={{ driver.w_inv_n_um | um }} l={{ driver.l_inv_um | um }} ng=1
XMPA_n MN XN VDDA VDDA sg13_hv_pmos w={{ driver.w_pullup_um | um }} l={{ driver.l_pullup_um | um }} ng=1
XMPB_n GN GP MN VDDA sg13_hv_pmos w={{ driver.w_pullup_um | um }} l={{ driver.l_pullup_um | um }} ng=1
XMNA_n GN XN VSS VSS sg13_hv_nmos w={{ driver.w_pulldown_um | um }} l={{ driver.l_pulldown_um | um }} ng=1
XMNB_n GN GP VSS VSS sg13_hv_nmos w={{ driver.w_hold_um | um }} l={{ driver.l_hold_um | um }} ng=1
.ends driver
