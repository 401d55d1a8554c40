* hv pmos mismatch card with a threshold constant that is not a number
.param sg13g2_hv_pmos_delvto_mm  = four_point_five_mV
.param sg13g2_hv_pmos_factuo_mm  = 0.004
.param sg13g2_hv_pmos_dw_mm      = 3e-9
.param sg13g2_hv_pmos_dl_mm      = 3e-9
