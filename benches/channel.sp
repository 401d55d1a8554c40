channel: unary and B0 channels from the falling CLK edge to the switch gates, switch node and cascode current
* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0

* CLOCK AND DATA
* As in the shifter bench: D toggles once a period, so the current moves to OUTP on the third
* falling CLK edge and back to OUTN on the fourth.
.param tclk={1/fclk}
.param tedge=100p
.csparam tstop={4.5*tclk}
vclk clk 0 pulse(0 {vddd} {0.25*tclk} {tedge} {tedge} {0.5*tclk-tedge} {tclk})
vclkb clkb 0 pulse({vddd} 0 {0.25*tclk} {tedge} {tedge} {0.5*tclk-tedge} {tclk})
vd d 0 pulse(0 {vddd} {0.1*tclk} {tedge} {tedge} {tclk-tedge} {2*tclk})

* BIAS
iref vdda iref 16u
xbias iref vb vcas vdda vss bias

* OUTPUT LOADS
* 120 units of the other channels on each output keep both near mid-scale.
.param irest=480u

* UNARY CHANNEL, 16 UNITS THROUGH A ZERO-VOLT SOURCE INTO SW
xunary d clk clkb swu outpu outnu vddd vdda vss channel_unary
xu1 drainsu vb vcas vdda unit_cell
xu2 drainsu vb vcas vdda unit_cell
xu3 drainsu vb vcas vdda unit_cell
xu4 drainsu vb vcas vdda unit_cell
xu5 drainsu vb vcas vdda unit_cell
xu6 drainsu vb vcas vdda unit_cell
xu7 drainsu vb vcas vdda unit_cell
xu8 drainsu vb vcas vdda unit_cell
xu9 drainsu vb vcas vdda unit_cell
xu10 drainsu vb vcas vdda unit_cell
xu11 drainsu vb vcas vdda unit_cell
xu12 drainsu vb vcas vdda unit_cell
xu13 drainsu vb vcas vdda unit_cell
xu14 drainsu vb vcas vdda unit_cell
xu15 drainsu vb vcas vdda unit_cell
xu16 drainsu vb vcas vdda unit_cell
vsenseu drainsu swu 0
rpu outpu vss {rload}
rnu outnu vss {rload}
cpu outpu vss {cload}
cnu outnu vss {cload}
ipu vss outpu {irest}
inu vss outnu {irest}

* B0 CHANNEL, ONE UNIT
xb0 d clk clkb swb outpb outnb vddd vdda vss channel_b0
xb1 drainsb vb vcas vdda unit_cell
vsenseb drainsb swb 0
rpb outpb vss {rload}
rnb outnb vss {rload}
cpb outpb vss {cload}
cnb outnb vss {cload}
ipb vss outpb {irest}
inb vss outnb {irest}

* The B0 cascode current is 4 uA, and with the default tolerances its least value over an edge
* moves by several percent between runs. These tolerances hold it to a few parts in a thousand.
.options reltol=1e-5 abstol=1e-14 chgtol=1e-17

.control
tran 5p $&tstop
write bench.raw
let half_d = v(vddd)[0] / 2
meas tran clk3 when v(clk)=half_d fall=3
meas tran clk4 when v(clk)=half_d fall=4
let span = 0.45 * (clk4 - clk3)
let end3 = clk3 + span
let end4 = clk4 + span
let before3 = clk3 - 0.2n
let before4 = clk4 - 0.2n

* UNARY: CROSSING, SW, CASCODE CURRENT AND DELAY, FOR EACH DIRECTION
* The SW windows open at the reading before the edge, so a rise is never negative.
meas tran tcu_up when v(xunary.gp)=v(xunary.gn) td=$&clk3
meas tran tcu_down when v(xunary.gp)=v(xunary.gn) td=$&clk4
meas tran cross_v_unary_up find v(xunary.gp) at=$&tcu_up
meas tran cross_v_unary_down find v(xunary.gp) at=$&tcu_down
meas tran swu3 find v(swu) at=$&before3
meas tran swu4 find v(swu) at=$&before4
meas tran swu3max max v(swu) from=$&before3 to=$&end3
meas tran swu4max max v(swu) from=$&before4 to=$&end4
meas tran iu3 find i(vsenseu) at=$&before3
meas tran iu4 find i(vsenseu) at=$&before4
meas tran iu3min min i(vsenseu) from=$&clk3 to=$&end3
meas tran iu4min min i(vsenseu) from=$&clk4 to=$&end4
let sw_v_unary = swu3
let sw_rise_v_unary_up = swu3max - swu3
let sw_rise_v_unary_down = swu4max - swu4
let current_unary_up = iu3min / iu3
let current_unary_down = iu4min / iu4
let delay_ns_unary_up = (tcu_up - clk3) * 1e9
let delay_ns_unary_down = (tcu_down - clk4) * 1e9
print cross_v_unary_up cross_v_unary_down sw_v_unary sw_rise_v_unary_up sw_rise_v_unary_down
print current_unary_up current_unary_down delay_ns_unary_up delay_ns_unary_down

* B0
meas tran tcb_up when v(xb0.gp)=v(xb0.gn) td=$&clk3
meas tran tcb_down when v(xb0.gp)=v(xb0.gn) td=$&clk4
meas tran cross_v_b0_up find v(xb0.gp) at=$&tcb_up
meas tran cross_v_b0_down find v(xb0.gp) at=$&tcb_down
meas tran swb3 find v(swb) at=$&before3
meas tran swb4 find v(swb) at=$&before4
meas tran swb3max max v(swb) from=$&before3 to=$&end3
meas tran swb4max max v(swb) from=$&before4 to=$&end4
meas tran ib3 find i(vsenseb) at=$&before3
meas tran ib4 find i(vsenseb) at=$&before4
meas tran ib3min min i(vsenseb) from=$&clk3 to=$&end3
meas tran ib4min min i(vsenseb) from=$&clk4 to=$&end4
let sw_v_b0 = swb3
let sw_rise_v_b0_up = swb3max - swb3
let sw_rise_v_b0_down = swb4max - swb4
let current_b0_up = ib3min / ib3
let current_b0_down = ib4min / ib4
let delay_ns_b0_up = (tcb_up - clk3) * 1e9
let delay_ns_b0_down = (tcb_down - clk4) * 1e9
print cross_v_b0_up cross_v_b0_down sw_v_b0 sw_rise_v_b0_up sw_rise_v_b0_down
print current_b0_up current_b0_down delay_ns_b0_up delay_ns_b0_down

* WORST OF BOTH CHANNELS AND BOTH DIRECTIONS
compose rises values $&sw_rise_v_unary_up $&sw_rise_v_unary_down $&sw_rise_v_b0_up $&sw_rise_v_b0_down
compose currents values $&current_unary_up $&current_unary_down $&current_b0_up $&current_b0_down
compose crossings values $&cross_v_unary_up $&cross_v_unary_down $&cross_v_b0_up $&cross_v_b0_down
compose delays values $&delay_ns_unary_up $&delay_ns_unary_down $&delay_ns_b0_up $&delay_ns_b0_down
let sw_rise_v = vecmax(rises)
let current_min = vecmin(currents)
let cross_v = vecmax(crossings)
let delay_ns = vecmax(delays)
print sw_rise_v current_min cross_v delay_ns

* DIRECTION DIFFERENCE
* A step to OUTP against a step to OUTN of the same channel. Every code step of the DAC lands early
* or late by this much with its sign, which puts a second harmonic on the output.
let delay_dir_unary_ps = abs(delay_ns_unary_up - delay_ns_unary_down) * 1000
let delay_dir_b0_ps = abs(delay_ns_b0_up - delay_ns_b0_down) * 1000
compose directions values $&delay_dir_unary_ps $&delay_dir_b0_ps
let delay_dir_ps = vecmax(directions)
print delay_dir_unary_ps delay_dir_b0_ps delay_dir_ps
.endc
.end
