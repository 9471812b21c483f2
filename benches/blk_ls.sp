* blk_ls: igl_ls delay, edges, idle current and power-up state

* supplies and input
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vin in 0 pulse(0 {vddd} 20n 0.2n 0.2n 200n 400n 2)
x1 vdda vddd 0 in out outb igl_ls
cout out 0 0.5p
coutb outb 0 0.5p

* same shifter at the lowest VDDD against the highest VDDA, at every corner
vdda36 vdda36 0 3.6
vddd108 vddd108 0 1.08
vin108 in108 0 pulse(0 1.08 20n 0.2n 0.2n 200n 400n 2)
x2 vdda36 vddd108 0 in108 out36 outb36 igl_ls
cout36 out36 0 0.5p
coutb36 outb36 0 0.5p

* power-up with VDDD absent, each on its own VDDA source for its current
vramp10 vramp10 0 pwl(0 0 10u {vdd})
vramp100 vramp100 0 pwl(0 0 100u {vdd})
x3 vramp10 0 0 0 pu10 pub10 igl_ls
x4 vramp100 0 0 0 pu100 pub100 igl_ls
cpu10 pu10 0 0.5p
cpu100 pu100 0 0.5p

.control
option num_threads=1
save vdda vddd in in108 out outb out36 outb36 vdda#branch vddd#branch vdda36#branch
tran 0.05n 800n
let supply = v(vdda)[0]
let logic = v(vddd)[0]
let logic_half = logic/2
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
let ia = -i(vdda)
let id = -i(vddd)
meas tran tpd_rise_ns trig v(in) val=logic_half rise=1 targ v(out) val=half rise=1
meas tran tpd_fall_ns trig v(in) val=logic_half fall=1 targ v(out) val=half fall=1
meas tran t_rise_ns trig v(out) val=low rise=1 targ v(out) val=high rise=1
meas tran t_fall_ns trig v(out) val=high fall=1 targ v(out) val=low fall=1
meas tran tb_rise_ns trig v(outb) val=low rise=1 targ v(outb) val=high rise=1
meas tran tb_fall_ns trig v(outb) val=high fall=1 targ v(outb) val=low fall=1
meas tran tpd36_rise_ns trig v(in108) val=0.54 rise=1 targ v(out36) val=1.8 rise=1
meas tran tpd36_fall_ns trig v(in108) val=0.54 fall=1 targ v(out36) val=1.8 fall=1
meas tran out36_high_v find v(out36) at=200n
meas tran out36_low_v find v(out36) at=400n
meas tran ia_high avg ia from=150n to=215n
meas tran ia_low avg ia from=350n to=415n
meas tran id_high avg id from=150n to=215n
meas tran id_low avg id from=350n to=415n
let i_idle_high_na = 1e9*(ia_high + id_high)
let i_idle_low_na = 1e9*(ia_low + id_low)
let tpd_rise_ns = 1e9*tpd_rise_ns
let tpd_fall_ns = 1e9*tpd_fall_ns
let t_rise_ns = 1e9*t_rise_ns
let t_fall_ns = 1e9*t_fall_ns
let tb_rise_ns = 1e9*tb_rise_ns
let tb_fall_ns = 1e9*tb_fall_ns
let tpd36_rise_ns = 1e9*tpd36_rise_ns
let tpd36_fall_ns = 1e9*tpd36_fall_ns
let t_edge_max_ns = vecmax(t_rise_ns)
if t_fall_ns > t_edge_max_ns
  let t_edge_max_ns = t_fall_ns
end
if tb_rise_ns > t_edge_max_ns
  let t_edge_max_ns = tb_rise_ns
end
if tb_fall_ns > t_edge_max_ns
  let t_edge_max_ns = tb_fall_ns
end
let vcheck = out36_high_v - out36_low_v
echo "tpd_rise_ns = $&tpd_rise_ns"
echo "tpd_fall_ns = $&tpd_fall_ns"
echo "t_edge_max_ns = $&t_edge_max_ns"
echo "tpd36_rise_ns = $&tpd36_rise_ns"
echo "tpd36_fall_ns = $&tpd36_fall_ns"
echo "out36_swing_v = $&vcheck"
echo "i_idle_high_na = $&i_idle_high_na"
echo "i_idle_low_na = $&i_idle_low_na"

* slow ramps need long steps, so they get their own run
save pu10 pu100 pub10 pub100 vramp10#branch vramp100#branch
tran 20n 150u
meas tran pu10_max_v max v(pu10)
meas tran pu100_max_v max v(pu100)
meas tran pub100_end_v find v(pub100) at=140u
meas tran ioff10 avg i(vramp10) from=120u to=150u
meas tran ioff100 avg i(vramp100) from=120u to=150u
let i_vdda_vddd_off_na = -1e9*ioff10
if -1e9*ioff100 > i_vdda_vddd_off_na
  let i_vdda_vddd_off_na = -1e9*ioff100
end
echo "out_powerup_10us_max_v = $&pu10_max_v"
echo "out_powerup_100us_max_v = $&pu100_max_v"
echo "outb_powerup_end_v = $&pub100_end_v"
echo "i_vdda_vddd_off_na = $&i_vdda_vddd_off_na"
.endc
.end
