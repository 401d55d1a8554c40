zout of the cascode unit cell
* SUPPLY AND REFERENCE
vdda vdda 0 {vdd}
iref dref 0 4u
xref dref dref vcas vdda unit_cell

* CASCODE BIAS
xbias vcas vcas vdda vdda sg13_hv_pmos w=0.5u l=4u ng=1
ibias vcas 0 4u

* DEVICE UNDER TEST, DRAIN AT THE SWITCH NODE
xdut d dref vcas vdda unit_cell
vd d 0 1.3

.options reltol=1e-6 abstol=1e-15 gmin=1e-15
.control
dc vd 1.2 1.4 0.1
let i_unit_ua = i(vd)[1] * 1e6
let zout_ohm = 0.2 / (i(vd)[0] - i(vd)[2])
let vcas_v = v(vcas)[1]
let vb_v = v(dref)[1]
print i_unit_ua zout_ohm vcas_v vb_v
.endc
.end
