zout of the cascode unit cell at the switch node of a unary channel
* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vss vss 0 0
iref vdda iref 16u
xbias iref vb vcas vdda vss bias

* UNARY CHANNEL AT FULL SCALE
* Sixteen units into the switch pair, the OUTP switch on and OUTP at its highest, 1.02 mA into 250 ohm.
* The operating point of this part gives the drain voltage for the unit under test.
xu1 sw vb vcas vdda unit_cell
xu2 sw vb vcas vdda unit_cell
xu3 sw vb vcas vdda unit_cell
xu4 sw vb vcas vdda unit_cell
xu5 sw vb vcas vdda unit_cell
xu6 sw vb vcas vdda unit_cell
xu7 sw vb vcas vdda unit_cell
xu8 sw vb vcas vdda unit_cell
xu9 sw vb vcas vdda unit_cell
xu10 sw vb vcas vdda unit_cell
xu11 sw vb vcas vdda unit_cell
xu12 sw vb vcas vdda unit_cell
xu13 sw vb vcas vdda unit_cell
xu14 sw vb vcas vdda unit_cell
xu15 sw vb vcas vdda unit_cell
xu16 sw vb vcas vdda unit_cell
xswitch sw vss vdda outp outn vdda switch_pair
voutp outp 0 0.255
voutn outn 0 0

* DEVICE UNDER TEST, DRAIN AT THE SWITCH NODE
xdut d vb vcas vdda unit_cell
vd d 0 1.3

.options reltol=1e-6 abstol=1e-15 gmin=1e-15
.control
op
let sw_v = v(sw)
let i_switch_ua = i(voutp) * 1e6
let low = sw_v - 0.1
let high = sw_v + 0.1
print sw_v i_switch_ua

dc vd $&low $&high 0.1
let i_unit_ua = i(vd)[1] * 1e6
let zout_ohm = 0.2 / (i(vd)[0] - i(vd)[2])
let vcas_v = v(vcas)[1]
let vb_v = v(vb)[1]
print i_unit_ua zout_ohm vcas_v vb_v
.endc
.end
