unit cell into an off sg13_lv switch, the synapse case of the second plan review
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.include unit_cell.spice

vdda vdda 0 3.63
iref dref 0 4u
xref dref dref vcas vdda unit_cell
xbias vcas vcas vdda vdda sg13_hv_pmos w=0.5u l=4u ng=1
ibias vcas 0 4u

* SWITCH OFF, MEMBRANE AT 0.5 V
xdut d dref vcas vdda unit_cell
xswitch membrane 0 d 0 sg13_lv_nmos w=1u l=0.13u ng=1
vmembrane membrane 0 0.5

.control
op
let switch_drain_v = v(d)
print switch_drain_v
.endc
.end
