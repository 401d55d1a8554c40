clock: clock buffer driving the clock lines of 19 retimers, delay, edges and CK to CKB skew
* SUPPLIES
vddd vddd 0 {vddd}
vss vss 0 0

* CLOCK AND DATA
* CLK rises at a quarter period with the channel benches' 100 ps edges. D toggles once a period,
* so that every retimer changes state as in the matrix.
.param tclk={1/fclk}
.param tedge=100p
.csparam tstop={3*tclk}
vclk clk 0 pulse(0 {vddd} {0.25*tclk} {tedge} {tedge} {0.5*tclk-tedge} {tclk})
vd d 0 pulse(0 {vddd} {0.1*tclk} {tedge} {tedge} {tclk-tedge} {2*tclk})

* BUFFER AND THE ROW OF RETIMERS
xbuffer clk ck ckb vddd vss clock_buffer
xr1 d ck ckb q1 qb1 vddd vss retimer
xr2 d ck ckb q2 qb2 vddd vss retimer
xr3 d ck ckb q3 qb3 vddd vss retimer
xr4 d ck ckb q4 qb4 vddd vss retimer
xr5 d ck ckb q5 qb5 vddd vss retimer
xr6 d ck ckb q6 qb6 vddd vss retimer
xr7 d ck ckb q7 qb7 vddd vss retimer
xr8 d ck ckb q8 qb8 vddd vss retimer
xr9 d ck ckb q9 qb9 vddd vss retimer
xr10 d ck ckb q10 qb10 vddd vss retimer
xr11 d ck ckb q11 qb11 vddd vss retimer
xr12 d ck ckb q12 qb12 vddd vss retimer
xr13 d ck ckb q13 qb13 vddd vss retimer
xr14 d ck ckb q14 qb14 vddd vss retimer
xr15 d ck ckb q15 qb15 vddd vss retimer
xr16 d ck ckb q16 qb16 vddd vss retimer
xr17 d ck ckb q17 qb17 vddd vss retimer
xr18 d ck ckb q18 qb18 vddd vss retimer
xr19 d ck ckb q19 qb19 vddd vss retimer

.control
tran 2p $&tstop
write bench.raw
let vd = v(vddd)[0]
let half = vd / 2
let low = vd / 10
let high = 9 * vd / 10

* DELAYS FROM THE 50 % POINT OF CLK, ON THE SECOND PERIOD
meas tran ck_rise trig v(clk) val=$&half rise=2 targ v(ck) val=$&half rise=2
meas tran ck_fall trig v(clk) val=$&half fall=2 targ v(ck) val=$&half fall=2
meas tran ckb_fall trig v(clk) val=$&half rise=2 targ v(ckb) val=$&half fall=2
meas tran ckb_rise trig v(clk) val=$&half fall=2 targ v(ckb) val=$&half rise=2
let delay_rise_ps = ck_rise * 1e12
let delay_fall_ps = ck_fall * 1e12

* SKEW: CKB AGAINST CK AT EACH EDGE OF CLK
let skew_rise_ps = (ckb_fall - ck_rise) * 1e12
let skew_fall_ps = (ckb_rise - ck_fall) * 1e12
let skew_ps = max(abs(skew_rise_ps), abs(skew_fall_ps))

* EDGES, 10 TO 90 % OF VDDD
meas tran ck_up trig v(ck) val=$&low rise=2 targ v(ck) val=$&high rise=2
meas tran ck_down trig v(ck) val=$&high fall=2 targ v(ck) val=$&low fall=2
meas tran ckb_up trig v(ckb) val=$&low rise=2 targ v(ckb) val=$&high rise=2
meas tran ckb_down trig v(ckb) val=$&high fall=2 targ v(ckb) val=$&low fall=2
let edge_max_ps = max(max(ck_up, ck_down), max(ckb_up, ckb_down)) * 1e12
let edge_min_ps = min(min(ck_up, ck_down), min(ckb_up, ckb_down)) * 1e12
print delay_rise_ps delay_fall_ps skew_rise_ps skew_fall_ps skew_ps edge_max_ps edge_min_ps
.endc
.end
