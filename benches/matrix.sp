matrix: delay of all 19 channels of dac8_matrix from the falling CLK edge to the switch gates
* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0

* CLOCK AND DATA
* Every channel takes the same D, so all 19 move to OUTP on the third falling CLK edge and back to
* OUTN on the fourth, as in the channel bench.
.param tclk={1/fclk}
.param tedge=100p
.csparam tstop={4.5*tclk}
vclk clk 0 pulse(0 {vddd} {0.25*tclk} {tedge} {tedge} {0.5*tclk-tedge} {tclk})
vd d 0 pulse(0 {vddd} {0.1*tclk} {tedge} {tedge} {tclk-tedge} {2*tclk})

* CHANNEL CURRENTS
* An ideal source of n units into each SW node, with the drain capacitance of n units beside it.
.param iunit=4u
.param cunit=1.3f
iu1 vdda su1 {16*iunit}
cu1 su1 vdda {16*cunit}
iu2 vdda su2 {16*iunit}
cu2 su2 vdda {16*cunit}
iu3 vdda su3 {16*iunit}
cu3 su3 vdda {16*cunit}
iu4 vdda su4 {16*iunit}
cu4 su4 vdda {16*cunit}
iu5 vdda su5 {16*iunit}
cu5 su5 vdda {16*cunit}
iu6 vdda su6 {16*iunit}
cu6 su6 vdda {16*cunit}
iu7 vdda su7 {16*iunit}
cu7 su7 vdda {16*cunit}
iu8 vdda su8 {16*iunit}
cu8 su8 vdda {16*cunit}
iu9 vdda su9 {16*iunit}
cu9 su9 vdda {16*cunit}
iu10 vdda su10 {16*iunit}
cu10 su10 vdda {16*cunit}
iu11 vdda su11 {16*iunit}
cu11 su11 vdda {16*cunit}
iu12 vdda su12 {16*iunit}
cu12 su12 vdda {16*cunit}
iu13 vdda su13 {16*iunit}
cu13 su13 vdda {16*cunit}
iu14 vdda su14 {16*iunit}
cu14 su14 vdda {16*cunit}
iu15 vdda su15 {16*iunit}
cu15 su15 vdda {16*cunit}
ib3 vdda sb3 {8*iunit}
cb3 sb3 vdda {8*cunit}
ib2 vdda sb2 {4*iunit}
cb2 sb2 vdda {4*cunit}
ib1 vdda sb1 {2*iunit}
cb1 sb1 vdda {2*cunit}
ib0 vdda sb0 {1*iunit}
cb0 sb0 vdda {1*cunit}

* MATRIX WITH ITS LOADS
xdut clk d d d d d d d d d d d d d d d d d d d
+ su1 su2 su3 su4 su5 su6 su7 su8 su9 su10 su11 su12 su13 su14 su15 sb3 sb2 sb1 sb0
+ outp outn vddd vdda vss dac8_matrix
rp outp vss {rload}
rn outn vss {rload}
cp outp vss {cload}
cn outn vss {cload}

* The raw file keeps every node of the row for the lv terminal check, so it is written on a 10 ps
* grid (interp) to keep it small.
.options reltol=1e-5 abstol=1e-14 chgtol=1e-17 klu interp

.control
tran 10p $&tstop
write bench.raw
let half_d = v(vddd)[0] / 2
meas tran clk3 when v(clk)=half_d fall=3
meas tran clk4 when v(clk)=half_d fall=4

* GATE CROSSING OF EVERY CHANNEL, BOTH DIRECTIONS
meas tran up_u1 when v(xdut.xu1_gp)=v(xdut.xu1_gn) td=$&clk3
meas tran down_u1 when v(xdut.xu1_gp)=v(xdut.xu1_gn) td=$&clk4
meas tran up_u2 when v(xdut.xu2_gp)=v(xdut.xu2_gn) td=$&clk3
meas tran down_u2 when v(xdut.xu2_gp)=v(xdut.xu2_gn) td=$&clk4
meas tran up_u3 when v(xdut.xu3_gp)=v(xdut.xu3_gn) td=$&clk3
meas tran down_u3 when v(xdut.xu3_gp)=v(xdut.xu3_gn) td=$&clk4
meas tran up_u4 when v(xdut.xu4_gp)=v(xdut.xu4_gn) td=$&clk3
meas tran down_u4 when v(xdut.xu4_gp)=v(xdut.xu4_gn) td=$&clk4
meas tran up_u5 when v(xdut.xu5_gp)=v(xdut.xu5_gn) td=$&clk3
meas tran down_u5 when v(xdut.xu5_gp)=v(xdut.xu5_gn) td=$&clk4
meas tran up_u6 when v(xdut.xu6_gp)=v(xdut.xu6_gn) td=$&clk3
meas tran down_u6 when v(xdut.xu6_gp)=v(xdut.xu6_gn) td=$&clk4
meas tran up_u7 when v(xdut.xu7_gp)=v(xdut.xu7_gn) td=$&clk3
meas tran down_u7 when v(xdut.xu7_gp)=v(xdut.xu7_gn) td=$&clk4
meas tran up_u8 when v(xdut.xu8_gp)=v(xdut.xu8_gn) td=$&clk3
meas tran down_u8 when v(xdut.xu8_gp)=v(xdut.xu8_gn) td=$&clk4
meas tran up_u9 when v(xdut.xu9_gp)=v(xdut.xu9_gn) td=$&clk3
meas tran down_u9 when v(xdut.xu9_gp)=v(xdut.xu9_gn) td=$&clk4
meas tran up_u10 when v(xdut.xu10_gp)=v(xdut.xu10_gn) td=$&clk3
meas tran down_u10 when v(xdut.xu10_gp)=v(xdut.xu10_gn) td=$&clk4
meas tran up_u11 when v(xdut.xu11_gp)=v(xdut.xu11_gn) td=$&clk3
meas tran down_u11 when v(xdut.xu11_gp)=v(xdut.xu11_gn) td=$&clk4
meas tran up_u12 when v(xdut.xu12_gp)=v(xdut.xu12_gn) td=$&clk3
meas tran down_u12 when v(xdut.xu12_gp)=v(xdut.xu12_gn) td=$&clk4
meas tran up_u13 when v(xdut.xu13_gp)=v(xdut.xu13_gn) td=$&clk3
meas tran down_u13 when v(xdut.xu13_gp)=v(xdut.xu13_gn) td=$&clk4
meas tran up_u14 when v(xdut.xu14_gp)=v(xdut.xu14_gn) td=$&clk3
meas tran down_u14 when v(xdut.xu14_gp)=v(xdut.xu14_gn) td=$&clk4
meas tran up_u15 when v(xdut.xu15_gp)=v(xdut.xu15_gn) td=$&clk3
meas tran down_u15 when v(xdut.xu15_gp)=v(xdut.xu15_gn) td=$&clk4
meas tran up_b3 when v(xdut.xb3_gp)=v(xdut.xb3_gn) td=$&clk3
meas tran down_b3 when v(xdut.xb3_gp)=v(xdut.xb3_gn) td=$&clk4
meas tran up_b2 when v(xdut.xb2_gp)=v(xdut.xb2_gn) td=$&clk3
meas tran down_b2 when v(xdut.xb2_gp)=v(xdut.xb2_gn) td=$&clk4
meas tran up_b1 when v(xdut.xb1_gp)=v(xdut.xb1_gn) td=$&clk3
meas tran down_b1 when v(xdut.xb1_gp)=v(xdut.xb1_gn) td=$&clk4
meas tran up_b0 when v(xdut.xb0_gp)=v(xdut.xb0_gn) td=$&clk3
meas tran down_b0 when v(xdut.xb0_gp)=v(xdut.xb0_gn) td=$&clk4

* DELAY OF EACH CHANNEL
let delay_ns_u1_up = (up_u1 - clk3) * 1e9
let delay_ns_u1_down = (down_u1 - clk4) * 1e9
print delay_ns_u1_up delay_ns_u1_down
let delay_ns_u2_up = (up_u2 - clk3) * 1e9
let delay_ns_u2_down = (down_u2 - clk4) * 1e9
print delay_ns_u2_up delay_ns_u2_down
let delay_ns_u3_up = (up_u3 - clk3) * 1e9
let delay_ns_u3_down = (down_u3 - clk4) * 1e9
print delay_ns_u3_up delay_ns_u3_down
let delay_ns_u4_up = (up_u4 - clk3) * 1e9
let delay_ns_u4_down = (down_u4 - clk4) * 1e9
print delay_ns_u4_up delay_ns_u4_down
let delay_ns_u5_up = (up_u5 - clk3) * 1e9
let delay_ns_u5_down = (down_u5 - clk4) * 1e9
print delay_ns_u5_up delay_ns_u5_down
let delay_ns_u6_up = (up_u6 - clk3) * 1e9
let delay_ns_u6_down = (down_u6 - clk4) * 1e9
print delay_ns_u6_up delay_ns_u6_down
let delay_ns_u7_up = (up_u7 - clk3) * 1e9
let delay_ns_u7_down = (down_u7 - clk4) * 1e9
print delay_ns_u7_up delay_ns_u7_down
let delay_ns_u8_up = (up_u8 - clk3) * 1e9
let delay_ns_u8_down = (down_u8 - clk4) * 1e9
print delay_ns_u8_up delay_ns_u8_down
let delay_ns_u9_up = (up_u9 - clk3) * 1e9
let delay_ns_u9_down = (down_u9 - clk4) * 1e9
print delay_ns_u9_up delay_ns_u9_down
let delay_ns_u10_up = (up_u10 - clk3) * 1e9
let delay_ns_u10_down = (down_u10 - clk4) * 1e9
print delay_ns_u10_up delay_ns_u10_down
let delay_ns_u11_up = (up_u11 - clk3) * 1e9
let delay_ns_u11_down = (down_u11 - clk4) * 1e9
print delay_ns_u11_up delay_ns_u11_down
let delay_ns_u12_up = (up_u12 - clk3) * 1e9
let delay_ns_u12_down = (down_u12 - clk4) * 1e9
print delay_ns_u12_up delay_ns_u12_down
let delay_ns_u13_up = (up_u13 - clk3) * 1e9
let delay_ns_u13_down = (down_u13 - clk4) * 1e9
print delay_ns_u13_up delay_ns_u13_down
let delay_ns_u14_up = (up_u14 - clk3) * 1e9
let delay_ns_u14_down = (down_u14 - clk4) * 1e9
print delay_ns_u14_up delay_ns_u14_down
let delay_ns_u15_up = (up_u15 - clk3) * 1e9
let delay_ns_u15_down = (down_u15 - clk4) * 1e9
print delay_ns_u15_up delay_ns_u15_down
let delay_ns_b3_up = (up_b3 - clk3) * 1e9
let delay_ns_b3_down = (down_b3 - clk4) * 1e9
print delay_ns_b3_up delay_ns_b3_down
let delay_ns_b2_up = (up_b2 - clk3) * 1e9
let delay_ns_b2_down = (down_b2 - clk4) * 1e9
print delay_ns_b2_up delay_ns_b2_down
let delay_ns_b1_up = (up_b1 - clk3) * 1e9
let delay_ns_b1_down = (down_b1 - clk4) * 1e9
print delay_ns_b1_up delay_ns_b1_down
let delay_ns_b0_up = (up_b0 - clk3) * 1e9
let delay_ns_b0_down = (down_b0 - clk4) * 1e9
print delay_ns_b0_up delay_ns_b0_down

* SPREAD OVER THE 19 CHANNELS
compose ups values up_u1 up_u2 up_u3 up_u4 up_u5 up_u6 up_u7 up_u8 up_u9 up_u10 up_u11 up_u12 up_u13 up_u14 up_u15 up_b3 up_b2 up_b1 up_b0
compose downs values down_u1 down_u2 down_u3 down_u4 down_u5 down_u6 down_u7 down_u8 down_u9 down_u10 down_u11 down_u12 down_u13 down_u14 down_u15 down_b3 down_b2 down_b1 down_b0
let delay_up_ns = (vecmax(ups) - clk3) * 1e9
let delay_down_ns = (vecmax(downs) - clk4) * 1e9
let spread_up_ps = (vecmax(ups) - vecmin(ups)) * 1e12
let spread_down_ps = (vecmax(downs) - vecmin(downs)) * 1e12
compose spreads values spread_up_ps spread_down_ps
let spread_ps = vecmax(spreads)
print delay_up_ns delay_down_ns spread_up_ps spread_down_ps spread_ps

.endc
.end
