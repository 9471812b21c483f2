* vddd_off: igl_analog with VDDA up and VDDD held at 0 V, supply and pin current

.include $ROOT/spice/igl_coarse_array.spice
.include $ROOT/spice/igl_core.spice
.include $ROOT/spice/igl_dac.spice
.include $ROOT/spice/igl_analog.spice

* supplies
vvdda VDDA 0 pwl(0 0 2u {vdd})
vvddd VDDD 0 0
vvss VSS 0 0

* bias and reference as in the whole bench
bibias VDDA IBIAS i = {2u*ibias_rel} * tanh(0.02 * ln(1 + exp(min((v(VDDA) - v(IBIAS)) / 0.02, 50))) / 0.1)
ribias VDDA IBIAS 100meg
biref IREF 0 i = 51.2u * tanh(max(v(IREF), 0) / 0.05)
riref IREF 0 100meg
ciref IREF 0 2p

* every control input low, as the unpowered logic leaves it
xdut VDDA VDDD VSS IOUT IBIAS IREF
+ 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0
+ CMP igl_analog
ccmp CMP 0 5f

* pin held at 0.9 V through a 0 V probe
vprobe IOUT PIN 0
vpin PIN 0 0.9

.control
option num_threads=1 method=gear
save i(vvdda) i(vprobe)
tran 20n 30u 0 200n uic
meas tran ia_early avg i(vvdda) from=15u to=20u
meas tran ia avg i(vvdda) from=20u to=30u
meas tran ipin avg i(vprobe) from=20u to=30u
let i_vdda_vddd_off_ua = -1e6*ia
let i_vdda_drift_ua = 1e6*(ia - ia_early)
let i_pin_vddd_off_na = -1e9*ipin
let i_pin_vddd_off_abs_na = abs(i_pin_vddd_off_na)
echo "i_vdda_vddd_off_ua = $&i_vdda_vddd_off_ua"
echo "i_vdda_drift_ua = $&i_vdda_drift_ua"
echo "i_pin_vddd_off_na = $&i_pin_vddd_off_na"
echo "i_pin_vddd_off_abs_na = $&i_pin_vddd_off_abs_na"
.endc
.end
