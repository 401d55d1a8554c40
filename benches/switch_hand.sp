switch node of a unary channel by hand with body effect, schematic at tt
.lib cornerMOShv.lib mos_tt
.include unit_cell.spice
.include switch_pair.spice

vdda vdda 0 3.3
vss vss 0 0

* LONE SWITCH FOR THE HAND PARAMETERS
* A kit device at the unary switch size of designs/dac8.toml, not the cell, so that a wrong width in
* the cell shows as a difference. It carries a forced current with its gate at VSS and its drain at
* 0.255 V, and its NWell sits vbody above the source.
ilone 0 slone 64u
vbody well slone 0
xlone dlone vss slone well sg13_hv_pmos w=12u l=0.45u ng=1
vdlone dlone 0 0.255

* UNARY CHANNEL AT FULL SCALE
iref dref 0 4u
xref dref dref vcas vdda unit_cell
xbias vcas vcas vdda vdda sg13_hv_pmos w=0.5u l=4u ng=1
ibias vcas 0 4u
xu1 sw dref vcas vdda unit_cell
xu2 sw dref vcas vdda unit_cell
xu3 sw dref vcas vdda unit_cell
xu4 sw dref vcas vdda unit_cell
xu5 sw dref vcas vdda unit_cell
xu6 sw dref vcas vdda unit_cell
xu7 sw dref vcas vdda unit_cell
xu8 sw dref vcas vdda unit_cell
xu9 sw dref vcas vdda unit_cell
xu10 sw dref vcas vdda unit_cell
xu11 sw dref vcas vdda unit_cell
xu12 sw dref vcas vdda unit_cell
xu13 sw dref vcas vdda unit_cell
xu14 sw dref vcas vdda unit_cell
xu15 sw dref vcas vdda unit_cell
xu16 sw dref vcas vdda unit_cell
xswitch sw vss vdda outp outn vdda switch_pair
voutp outp 0 0.255
voutn outn 0 0

.options reltol=1e-6 abstol=1e-15 gmin=1e-15
.control
* SQUARE-LAW THRESHOLD AND BETA FROM TWO CURRENTS, BODY AT THE SOURCE
* Each op run opens a new plot, so readings are carried over in variables.
alter ilone dc = 32u
op
let reading = v(slone)
set vsg_half = $&reading
alter ilone dc = 64u
op
let reading = v(slone)
set vsg_full = $&reading

* BODY FACTOR FROM A 1.5 V SOURCE-TO-WELL BIAS
alter vbody dc = 1.5
op
let reading = v(slone)
set vsg_body = $&reading

* THE SAME NODE IN THE CHANNEL
alter vbody dc = 0
op
let sw_bench_v = v(sw)

* HAND ESTIMATE, SW = VTH0 + VOV + BODY TERM, 2 PHI_F TAKEN AS 0.8 V
* The switch is saturated, so the OUTP level does not enter.
let root_half = sqrt(32e-6)
let root_full = sqrt(64e-6)
let vth0 = (root_full * $vsg_half - root_half * $vsg_full) / (root_full - root_half)
let beta = 2 * ((root_full - root_half) / ($vsg_full - $vsg_half))^2
let vov = sqrt(2 * 64e-6 / beta)
let phi2 = 0.8
let gamma = ($vsg_body - $vsg_full) / (sqrt(phi2 + 1.5) - sqrt(phi2))
let sw_hand_v = vth0 + vov
let step = 0
while step < 30
  let sw_hand_v = vth0 + vov + gamma * (sqrt(phi2 + 3.3 - sw_hand_v) - sqrt(phi2))
  let step = step + 1
end
let difference_mv = (sw_bench_v - sw_hand_v) * 1000
print vth0 beta vov gamma sw_hand_v sw_bench_v difference_mv
.endc
.end
