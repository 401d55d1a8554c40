shifter: retimer into the level shifter, delay from the falling CLK edge and output levels
* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0

* CLOCK AND DATA
* CLK rises at a quarter period and falls at three quarters; D toggles once a period, a quarter
* period before the rising edge, so OUT rises on the first and third falling edges and falls on the
* second and fourth.
.param tclk={1/fclk}
.param tedge=100p
.csparam tstop={5*tclk}
vclk clk 0 pulse(0 {vddd} {0.25*tclk} {tedge} {tedge} {0.5*tclk-tedge} {tclk})
vclkb clkb 0 pulse({vddd} 0 {0.25*tclk} {tedge} {tedge} {0.5*tclk-tedge} {tclk})
vd d 0 pulse(0 {vddd} {0.1*tclk} {tedge} {tedge} {tclk-tedge} {2*tclk})

* RETIMER AND LEVEL SHIFTER AS IN THE CHANNEL
xretimer d clk clkb q qb vddd vss retimer
xshifter q qb out outb vddd vdda vss level_shifter

* DRIVER STAND-IN
cout out vss 10f
coutb outb vss 10f

.control
tran 5p $&tstop
write bench.raw
let va = v(vdda)[0]
let vd = v(vddd)[0]
let half_a = va / 2
let half_d = vd / 2
meas tran clk3 when v(clk)=half_d fall=3
meas tran clk4 when v(clk)=half_d fall=4
let before4 = clk4 - 0.2n
let tend = clk4 + 0.9 * (clk4 - clk3)

* DELAYS FROM THE 50 % POINT OF THE FALLING CLK EDGE
meas tran out_rise trig v(clk) val=$&half_d fall=3 targ v(out) val=$&half_a rise=1 td=$&clk3
meas tran outb_fall trig v(clk) val=$&half_d fall=3 targ v(outb) val=$&half_a fall=1 td=$&clk3
meas tran out_fall trig v(clk) val=$&half_d fall=4 targ v(out) val=$&half_a fall=1 td=$&clk4
meas tran outb_rise trig v(clk) val=$&half_d fall=4 targ v(outb) val=$&half_a rise=1 td=$&clk4
let delay_rise_ns = max(out_rise, outb_rise) * 1e9
let delay_fall_ns = max(out_fall, outb_fall) * 1e9
let skew_rise_ps = abs(out_rise - outb_rise) * 1e12
let skew_fall_ps = abs(out_fall - outb_fall) * 1e12

* SETTLED LEVELS, JUST BEFORE THE FOURTH FALLING EDGE AND AT THE END
meas tran out_high find v(out) at=$&before4
meas tran outb_low find v(outb) at=$&before4
meas tran out_low find v(out) at=$&tend
meas tran outb_high find v(outb) at=$&tend
let level_high = min(out_high, outb_high) / va
let level_low = max(abs(out_low), abs(outb_low)) / va
print delay_rise_ns delay_fall_ns skew_rise_ps skew_fall_ps level_high level_low
.endc
.end
