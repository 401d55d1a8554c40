operating point of the bias cell with a unary channel at full scale, schematic, at the corner of corner.inc
.include corner.inc
.include bias.spice
.include switch_pair.spice

vdda vdda 0 {vdd}
vss vss 0 0
iref vdda iref 16u
xbias iref vb vcas vdda vss bias

* UNARY CHANNEL AT FULL SCALE
* Sixteen units into the switch pair with OUTP at its highest, as in the zout bench. Unit xu1 is the
* one whose margins are printed.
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

* UNIT FOR THE KICK
* Its drain follows SW through a buffer, so that its current stays out of the channel, and steps 0.1 V
* above it. Zero-volt sources in its gate leads take the charge that the step puts on VB and VCAS. An
* ac source on a lead reads that lead's gate capacitance, and a 10 mV step on the VCAS lead the charge
* that VCAS passes on to VB through the unit.
xkick dkick gkb gkc vdda unit_cell
efollow dfollow 0 sw 0 1
vstep dkick dfollow pulse(0 0.1 1n 0.1n 0.1n 10n 20n)
vkb gkb vb dc 0 ac 0
vkc gkc vcas dc 0 ac 0 pulse(0 0 1n 0.1n 0.1n 10n 20n)

.options reltol=1e-6 abstol=1e-15 gmin=1e-15
.control
save all @n.xu1.xmcs.nsg13_hv_pmos[vds] @n.xu1.xmcs.nsg13_hv_pmos[vdss] @n.xu1.xmcs.nsg13_hv_pmos[vgt]
save @n.xu1.xmcas.nsg13_hv_pmos[vds] @n.xu1.xmcas.nsg13_hv_pmos[vdss] @n.xu1.xmcas.nsg13_hv_pmos[vgt]
save @n.xu1.xmcs.nsg13_hv_pmos[gm]
op
let vdda_v = v(vdda)
let iref_v = v(iref)
let vb_v = v(vb)
let vcas_v = v(vcas)
let sw_v = v(sw)
let i_unit_ua = i(voutp) * 1e6 / 16
print vdda_v iref_v vb_v vcas_v sw_v i_unit_ua

* MARGINS OVER SATURATION
* vdss is the PSP model's own saturation voltage; vgt = Vgs - Vth gives the square-law reading.
let mcs_margin_v = @n.xu1.xmcs.nsg13_hv_pmos[vds] - @n.xu1.xmcs.nsg13_hv_pmos[vdss]
let mcas_margin_v = @n.xu1.xmcas.nsg13_hv_pmos[vds] - @n.xu1.xmcas.nsg13_hv_pmos[vdss]
let mcs_margin_square_v = @n.xu1.xmcs.nsg13_hv_pmos[vds] - @n.xu1.xmcs.nsg13_hv_pmos[vgt]
let mcas_margin_square_v = @n.xu1.xmcas.nsg13_hv_pmos[vds] - @n.xu1.xmcas.nsg13_hv_pmos[vgt]
let mcs_gm_us = @n.xu1.xmcs.nsg13_hv_pmos[gm] * 1e6
print mcs_margin_v mcas_margin_v mcs_margin_square_v mcas_margin_square_v mcs_gm_us

* GATE CAPACITANCE OF ONE UNIT
alter vkb ac = 1
ac lin 1 1meg 1meg
let unit_vb_ff = -imag(i(vkb)) / (2 * pi * 1e6) * 1e15
print unit_vb_ff
alter vkb ac = 0
alter vkc ac = 1
ac lin 1 1meg 1meg
let unit_vcas_ff = -imag(i(vkc)) / (2 * pi * 1e6) * 1e15
print unit_vcas_ff

* KICK OF ONE UNIT
tran 2p 5n
let charge_vb = integ(i(vkb))
let charge_vcas = integ(i(vkc))
meas tran vb_before find charge_vb at=0.9n
meas tran vb_after find charge_vb at=4.9n
meas tran vcas_before find charge_vcas at=0.9n
meas tran vcas_after find charge_vcas at=4.9n
let kick_vb_ac = (vb_after - vb_before) * 1e18
let kick_vcas_ac = (vcas_after - vcas_before) * 1e18
print kick_vb_ac kick_vcas_ac

alter @vstep[pulse] = [ 0 0 1n 0.1n 0.1n 10n 20n ]
alter @vkc[pulse] = [ 0 0.01 1n 0.1n 0.1n 10n 20n ]
tran 2p 5n
let charge_vb = integ(i(vkb))
meas tran vb_before find charge_vb at=0.9n
meas tran vb_after find charge_vb at=4.9n
let vcas_to_vb_ac = (vb_after - vb_before) * 1e18
print vcas_to_vb_ac
.endc
.end
