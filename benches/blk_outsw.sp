* blk_outsw: S_REL on-resistance and off leakage

vdda vdda 0 {vdd}

* S_REL on, 51.2 uA sunk at NOUT
vrel rel 0 {vdd}
vrelb relb 0 0
vhold hold 0 0
vholdb holdb 0 {vdd}
vdum ndum 0 1.7
vo09 io09 0 0.9
vo17 io17 0 1.7
vo26 io26 0 2.6
xon09 vdda 0 n09 ndum io09 rel relb hold holdb igl_outsw
xon17 vdda 0 n17 ndum io17 rel relb hold holdb igl_outsw
xon26 vdda 0 n26 ndum io26 rel relb hold holdb igl_outsw
idac09 n09 0 51.2u
idac17 n17 0 51.2u
idac26 n26 0 51.2u

* S_REL off during calibration, NOUT held through S_HOLD
vcal_lo cal_lo 0 0.9
vcal_hi cal_hi 0 2.6
vpin_lo pin_lo 0 0.9
vpin_hi pin_hi 0 2.6
xoff1 vdda 0 nc1 cal_lo pin_hi relb rel holdb hold igl_outsw
xoff2 vdda 0 nc2 cal_hi pin_lo relb rel holdb hold igl_outsw

* released at code 0, S_HOLD off against the opposite NDUM level
vrl_lo rl_lo 0 0.9
vrl_hi rl_hi 0 2.6
xrel1 vdda 0 rl_lo cal_hi rl_lo rel relb hold holdb igl_outsw
xrel2 vdda 0 rl_hi cal_lo rl_hi rel relb hold holdb igl_outsw

.control
option num_threads=1
op
let r_rel_0v9_ohm = (v(io09)-v(n09))/51.2u
let r_rel_1v7_ohm = (v(io17)-v(n17))/51.2u
let r_rel_2v6_ohm = (v(io26)-v(n26))/51.2u
let r_rel_max_ohm = vecmax(r_rel_0v9_ohm)
if r_rel_1v7_ohm > r_rel_max_ohm
  let r_rel_max_ohm = r_rel_1v7_ohm
end
if r_rel_2v6_ohm > r_rel_max_ohm
  let r_rel_max_ohm = r_rel_2v6_ohm
end
let i_rel_off_hi_na = 1e9*abs(i(vpin_hi))
let i_rel_off_lo_na = 1e9*abs(i(vpin_lo))
let i_rel_off_max_na = vecmax(i_rel_off_hi_na)
if i_rel_off_lo_na > i_rel_off_max_na
  let i_rel_off_max_na = i_rel_off_lo_na
end
let i_pin_lo_na = 1e9*abs(i(vrl_lo))
let i_pin_hi_na = 1e9*abs(i(vrl_hi))
let i_released_max_na = vecmax(i_pin_lo_na)
if i_pin_hi_na > i_released_max_na
  let i_released_max_na = i_pin_hi_na
end
echo "r_rel_0v9_ohm = $&r_rel_0v9_ohm"
echo "r_rel_1v7_ohm = $&r_rel_1v7_ohm"
echo "r_rel_2v6_ohm = $&r_rel_2v6_ohm"
echo "r_rel_max_ohm = $&r_rel_max_ohm"
echo "i_rel_off_max_na = $&i_rel_off_max_na"
echo "i_released_max_na = $&i_released_max_na"
.endc
.end
