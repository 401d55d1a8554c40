static source currents of dac8_array from the bias cell, every source net at the switch node
* SUPPLIES
vdda vdda 0 {vdd}
vss vss 0 0

* BIAS
iref vdda iref 16u
xbias iref vb vcas vdda vss bias

* SWITCH NODE OF A UNARY CHANNEL AT FULL SCALE
* Sixteen units into the switch pair with the OUTP switch on, as in the zout bench. Switch widths
* scale with the channel current, so every channel's SW sits at this voltage.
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

* ARRAY, EVERY SOURCE NET HELD AT THE SWITCH NODE
* Each net sits on a zero-volt source in series with a buffer of SW, so the deck reads the currents.
xdut vdda vss vb vcas u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 b3 b2 b1 b0 dac8_array
vu1 u1 u1h 0
eu1 u1h 0 sw 0 1
vu2 u2 u2h 0
eu2 u2h 0 sw 0 1
vu3 u3 u3h 0
eu3 u3h 0 sw 0 1
vu4 u4 u4h 0
eu4 u4h 0 sw 0 1
vu5 u5 u5h 0
eu5 u5h 0 sw 0 1
vu6 u6 u6h 0
eu6 u6h 0 sw 0 1
vu7 u7 u7h 0
eu7 u7h 0 sw 0 1
vu8 u8 u8h 0
eu8 u8h 0 sw 0 1
vu9 u9 u9h 0
eu9 u9h 0 sw 0 1
vu10 u10 u10h 0
eu10 u10h 0 sw 0 1
vu11 u11 u11h 0
eu11 u11h 0 sw 0 1
vu12 u12 u12h 0
eu12 u12h 0 sw 0 1
vu13 u13 u13h 0
eu13 u13h 0 sw 0 1
vu14 u14 u14h 0
eu14 u14h 0 sw 0 1
vu15 u15 u15h 0
eu15 u15h 0 sw 0 1
vb3 b3 b3h 0
eb3 b3h 0 sw 0 1
vb2 b2 b2h 0
eb2 b2h 0 sw 0 1
vb1 b1 b1h 0
eb1 b1h 0 sw 0 1
vb0 b0 b0h 0
eb0 b0h 0 sw 0 1

* KLU, because Sparse 1.3 spent 20 s a run factoring the extracted array at the fast corner;
* the currents of both solvers agree to 1e-8.
.options reltol=1e-6 abstol=1e-15 gmin=1e-15 klu
.control
op
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata currents.txt i(vu1) i(vu2) i(vu3) i(vu4) i(vu5) i(vu6) i(vu7) i(vu8) i(vu9) i(vu10) i(vu11) i(vu12) i(vu13) i(vu14) i(vu15) i(vb3) i(vb2) i(vb1) i(vb0)
let vb_v = v(vb)
let sw_v = v(sw)
let vcas_v = v(vcas)
print vb_v vcas_v sw_v
.endc
.end
