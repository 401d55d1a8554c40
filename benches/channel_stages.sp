delay of each stage of the unary and B0 channels in both directions, schematic, at the corner of corner.inc
.include corner.inc
.include channel_unary.spice
.include channel_b0.spice
.include unit_cell.spice
.include bias.spice

* As in the channel bench: ideal clock with 100 ps edges, D toggles once a period, the current moves
* to OUTP on the third falling CLK edge ("up") and back to OUTN on the fourth ("down").
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0
.param tclk={1/fclk}
.param tedge=100p
.csparam tstop={4.5*tclk}
vclk clk 0 pulse(0 {vddd} {0.25*tclk} {tedge} {tedge} {0.5*tclk-tedge} {tclk})
vclkb clkb 0 pulse({vddd} 0 {0.25*tclk} {tedge} {tedge} {0.5*tclk-tedge} {tclk})
vd d 0 pulse(0 {vddd} {0.1*tclk} {tedge} {tedge} {tclk-tedge} {2*tclk})
iref vdda iref 16u
xbias iref vb vcas vdda vss bias
.param irest=480u

xunary d clk clkb swu outpu outnu vddd vdda vss channel_unary
xu1 swu vb vcas vdda unit_cell
xu2 swu vb vcas vdda unit_cell
xu3 swu vb vcas vdda unit_cell
xu4 swu vb vcas vdda unit_cell
xu5 swu vb vcas vdda unit_cell
xu6 swu vb vcas vdda unit_cell
xu7 swu vb vcas vdda unit_cell
xu8 swu vb vcas vdda unit_cell
xu9 swu vb vcas vdda unit_cell
xu10 swu vb vcas vdda unit_cell
xu11 swu vb vcas vdda unit_cell
xu12 swu vb vcas vdda unit_cell
xu13 swu vb vcas vdda unit_cell
xu14 swu vb vcas vdda unit_cell
xu15 swu vb vcas vdda unit_cell
xu16 swu vb vcas vdda unit_cell
rpu outpu vss {rload}
rnu outnu vss {rload}
cpu outpu vss {cload}
cnu outnu vss {cload}
ipu vss outpu {irest}
inu vss outnu {irest}

xb0 d clk clkb swb outpb outnb vddd vdda vss channel_b0
xb1 swb vb vcas vdda unit_cell
rpb outpb vss {rload}
rnb outnb vss {rload}
cpb outpb vss {cload}
cnb outnb vss {cload}
ipb vss outpb {irest}
inb vss outnb {irest}

.options reltol=1e-5 abstol=1e-14 chgtol=1e-17
.control
tran 5p $&tstop
let hd = v(vddd)[0] / 2
let ha = v(vdda)[0] / 2
meas tran clk3 when v(clk)=hd fall=3
meas tran clk4 when v(clk)=hd fall=4
* Each stage's 50 % crossing after the edge, in ps from the CLK edge, and the gate crossing. "up" is
* the third edge (Q rises, the current moves to OUTP), "down" the fourth. Q, QB, OUT and OUTB cross
* VDDD/2 or VDDA/2, the driver's XP, XN, GP and GN cross VDDA/2.
foreach ch unary b0
  foreach edge 3 4
    if $edge = 3
      set dir = up
      let t0 = clk3
    else
      set dir = down
      let t0 = clk4
    end
    foreach node q qb
      meas tran t_$node when v(x{$ch}.$node)=hd td=$&t0
    end
    meas tran t_out when v(x{$ch}.out)=ha td=$&t0
    meas tran t_outb when v(x{$ch}.outb)=ha td=$&t0
    meas tran t_xp when v(x{$ch}.xdriver{$sep}xp)=ha td=$&t0
    meas tran t_xn when v(x{$ch}.xdriver{$sep}xn)=ha td=$&t0
    meas tran t_gp when v(x{$ch}.gp)=ha td=$&t0
    meas tran t_gn when v(x{$ch}.gn)=ha td=$&t0
    meas tran t_cross when v(x{$ch}.gp)=v(x{$ch}.gn) td=$&t0
    foreach node q qb out outb xp xn gp gn cross
      let {$ch}_{$dir}_{$node}_ps = (t_$node - t0) * 1e12
    end
  end
end
* The leading edge of each stage in the two directions: up is started by Q rising, down by QB
* rising, and each difference is up less down.
foreach ch unary b0
  let {$ch}_diff_q_ps = {$ch}_up_q_ps - {$ch}_down_qb_ps
  let {$ch}_diff_shifter_ps = {$ch}_up_outb_ps - {$ch}_down_out_ps
  let {$ch}_diff_inverter_ps = {$ch}_up_xp_ps - {$ch}_down_xn_ps
  let {$ch}_diff_gate_ps = {$ch}_up_gp_ps - {$ch}_down_gn_ps
  let {$ch}_diff_cross_ps = {$ch}_up_cross_ps - {$ch}_down_cross_ps
  print {$ch}_up_q_ps {$ch}_down_qb_ps {$ch}_up_outb_ps {$ch}_down_out_ps {$ch}_up_xp_ps {$ch}_down_xn_ps
  print {$ch}_up_gp_ps {$ch}_down_gn_ps {$ch}_up_cross_ps {$ch}_down_cross_ps
  print {$ch}_diff_q_ps {$ch}_diff_shifter_ps {$ch}_diff_inverter_ps {$ch}_diff_gate_ps {$ch}_diff_cross_ps
end
.endc
.end
