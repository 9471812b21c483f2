* leak: pin current at code 0 from 0.9 to 2.6 V, at the trim the search finds

* trim for the measured codes: -1 takes the search's result
.param trim_fixed = -1

.include $ROOT/spice/igl_coarse_array.spice
.include $ROOT/spice/igl_core.spice
.include $ROOT/spice/igl_dac.spice
.include $ROOT/benches/dc_fixture.inc
.include $ROOT/build/bench/leak_body.inc
.end
