* fsvout: full-scale current against the pin voltage, code 1023, at the trim the search finds

* trim for the measured codes: -1 takes the search's result
.param trim_fixed = -1

.include $ROOT/spice/igl_coarse_array.spice
.include $ROOT/spice/igl_core.spice
.include $ROOT/spice/igl_dac.spice
.include $ROOT/benches/dc_fixture.inc
.include $ROOT/build/bench/fsvout_body.inc
.end
