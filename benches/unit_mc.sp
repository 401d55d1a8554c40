unit_mc: current of one unit cell at the nominal tt bias, for the mismatch samples
* Written by `make decks` (pocketarray.decks) from designs/dac8.toml, do not edit by hand

* SUPPLY AND BIAS
* VB and VCAS come from ideal sources at the nominal bias of the sizing, held to VDDA, so that no
* mismatched reference adds its own sigma to the unit under test.
vdda vdda 0 {vdd}
vb vdda vb 1.33374
vcas vdda vcas 2.12365

* DEVICE UNDER TEST, DRAIN AT THE SWITCH NODE
xdut d vb vcas vdda unit_cell
vd d 0 1.58

.options reltol=1e-6 abstol=1e-15 gmin=1e-15
.control
op
let i_unit_ua = i(vd) * 1e6
print i_unit_ua
.endc
.end
