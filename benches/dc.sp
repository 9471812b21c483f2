* dc: full scale at the reset trim, trim search, then DNL, INL and full-scale error with the pin at 0.9 and 2.6 V

* trim for the measured codes: -1 takes the search's result
.param trim_fixed = -1

.include $ROOT/spice/igl_coarse_array.spice
.include $ROOT/spice/igl_core.spice
.include $ROOT/spice/igl_dac.spice
.include $ROOT/benches/dc_fixture.inc
.include $ROOT/build/bench/dc_body.inc
.end
