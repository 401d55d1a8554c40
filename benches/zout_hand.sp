zout of the unit cell by hand from its operating point, schematic at tt
.lib cornerMOShv.lib mos_tt
.include unit_cell.spice

vdda vdda 0 3.3
iref dref 0 4u
xref dref dref vcas vdda unit_cell
xbias vcas vcas vdda vdda sg13_hv_pmos w=0.5u l=4u ng=1
ibias vcas 0 4u
xdut d dref vcas vdda unit_cell
vd d 0 1.3

.options reltol=1e-6 abstol=1e-15 gmin=1e-15
.control
save all @n.xdut.xmcs.nsg13_hv_pmos[gm] @n.xdut.xmcs.nsg13_hv_pmos[gds]
save @n.xdut.xmcas.nsg13_hv_pmos[gm] @n.xdut.xmcas.nsg13_hv_pmos[gds] @n.xdut.xmcas.nsg13_hv_pmos[gmb]
op
let gds_source = @n.xdut.xmcs.nsg13_hv_pmos[gds]
let gm_cascode = @n.xdut.xmcas.nsg13_hv_pmos[gm]
let gmb_cascode = @n.xdut.xmcas.nsg13_hv_pmos[gmb]
let gds_cascode = @n.xdut.xmcas.nsg13_hv_pmos[gds]
let ro_source = 1 / gds_source
let ro_cascode = 1 / gds_cascode
let zout_hand_ohm = ro_source + ro_cascode + (gm_cascode + gmb_cascode) * ro_cascode * ro_source
let zout_gm_ro2_ohm = gm_cascode * ro_cascode * ro_source
print gm_cascode gmb_cascode ro_source ro_cascode zout_gm_ro2_ohm zout_hand_ohm
dc vd 1.2 1.4 0.1
let zout_ohm = 0.2 / (i(vd)[0] - i(vd)[2])
print zout_ohm
.endc
.end
