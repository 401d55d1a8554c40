static source currents of dac8_array, biased by four unit cells in diode connection
* SUPPLIES
vdda vdda 0 {vdd}
vss vss 0 0

* BIAS REFERENCE, FOUR UNITS AT 16 UA
iref vb 0 16u
xref1 vb vb vcas vdda unit_cell
xref2 vb vb vcas vdda unit_cell
xref3 vb vb vcas vdda unit_cell
xref4 vb vb vcas vdda unit_cell

* CASCODE BIAS
xbias vcas vcas vdda vdda sg13_hv_pmos w=0.5u l=4u ng=1
ibias vcas 0 4u

* ARRAY, EVERY SOURCE NET HELD AT THE SWITCH NODE
xdut vdda vss vb vcas u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 b3 b2 b1 b0 dac8_array
vu1 u1 0 1.3
vu2 u2 0 1.3
vu3 u3 0 1.3
vu4 u4 0 1.3
vu5 u5 0 1.3
vu6 u6 0 1.3
vu7 u7 0 1.3
vu8 u8 0 1.3
vu9 u9 0 1.3
vu10 u10 0 1.3
vu11 u11 0 1.3
vu12 u12 0 1.3
vu13 u13 0 1.3
vu14 u14 0 1.3
vu15 u15 0 1.3
vb3 b3 0 1.3
vb2 b2 0 1.3
vb1 b1 0 1.3
vb0 b0 0 1.3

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
let vcas_v = v(vcas)
print vb_v vcas_v
.endc
.end
