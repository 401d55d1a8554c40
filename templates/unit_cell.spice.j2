* cascode PMOS unit cell of dac8
.subckt unit_cell D VB VCAS VDDA
XMcs X VB VDDA VDDA sg13_hv_pmos w={{ unit.w_um | um }} l={{ unit.l_um | um }} ng=1
XMcas D VCAS X VDDA sg13_hv_pmos w={{ unit.w_um | um }} l={{ unit.l_cas_um | um }} ng=1
.ends unit_cell
