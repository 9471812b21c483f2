* leak: pin current at code 0 from 0.9 to 2.6 V, after the trim search

.include $ROOT/spice/igl_coarse_array.spice
.include $ROOT/spice/igl_core.spice
.include $ROOT/spice/igl_dac.spice
.include $ROOT/benches/dc_fixture.inc

vidx CIDX 0 0
bcode CODE 0 v = 0
vtrimset TRIMSET 0 32
* the search sweeps TRIMSET in Gray order, so one trim segment switches a step
btrimv TRIMV 0 v = v(MODEN) < 0.5 ? v(TRIMN) : 1*(((floor(v(TRIMN)/1 + 0.001) - 2*floor(v(TRIMN)/2 + 0.001))+(floor(v(TRIMN)/2 + 0.001) - 2*floor(v(TRIMN)/4 + 0.001))) - 2*floor(((floor(v(TRIMN)/1 + 0.001) - 2*floor(v(TRIMN)/2 + 0.001))+(floor(v(TRIMN)/2 + 0.001) - 2*floor(v(TRIMN)/4 + 0.001)))/2 + 0.001)) + 2*(((floor(v(TRIMN)/2 + 0.001) - 2*floor(v(TRIMN)/4 + 0.001))+(floor(v(TRIMN)/4 + 0.001) - 2*floor(v(TRIMN)/8 + 0.001))) - 2*floor(((floor(v(TRIMN)/2 + 0.001) - 2*floor(v(TRIMN)/4 + 0.001))+(floor(v(TRIMN)/4 + 0.001) - 2*floor(v(TRIMN)/8 + 0.001)))/2 + 0.001)) + 4*(((floor(v(TRIMN)/4 + 0.001) - 2*floor(v(TRIMN)/8 + 0.001))+(floor(v(TRIMN)/8 + 0.001) - 2*floor(v(TRIMN)/16 + 0.001))) - 2*floor(((floor(v(TRIMN)/4 + 0.001) - 2*floor(v(TRIMN)/8 + 0.001))+(floor(v(TRIMN)/8 + 0.001) - 2*floor(v(TRIMN)/16 + 0.001)))/2 + 0.001)) + 8*(((floor(v(TRIMN)/8 + 0.001) - 2*floor(v(TRIMN)/16 + 0.001))+(floor(v(TRIMN)/16 + 0.001) - 2*floor(v(TRIMN)/32 + 0.001))) - 2*floor(((floor(v(TRIMN)/8 + 0.001) - 2*floor(v(TRIMN)/16 + 0.001))+(floor(v(TRIMN)/16 + 0.001) - 2*floor(v(TRIMN)/32 + 0.001)))/2 + 0.001)) + 16*(((floor(v(TRIMN)/16 + 0.001) - 2*floor(v(TRIMN)/32 + 0.001))+(floor(v(TRIMN)/32 + 0.001) - 2*floor(v(TRIMN)/64 + 0.001))) - 2*floor(((floor(v(TRIMN)/16 + 0.001) - 2*floor(v(TRIMN)/32 + 0.001))+(floor(v(TRIMN)/32 + 0.001) - 2*floor(v(TRIMN)/64 + 0.001)))/2 + 0.001)) + 32*(((floor(v(TRIMN)/32 + 0.001) - 2*floor(v(TRIMN)/64 + 0.001))+(floor(v(TRIMN)/64 + 0.001) - 2*floor(v(TRIMN)/128 + 0.001))) - 2*floor(((floor(v(TRIMN)/32 + 0.001) - 2*floor(v(TRIMN)/64 + 0.001))+(floor(v(TRIMN)/64 + 0.001) - 2*floor(v(TRIMN)/128 + 0.001)))/2 + 0.001))
vmode MODE 0 1

* pin forced through a 0 V probe
vprobe IOUT PIN 0
vforce PIN 0 0.9

.control
option num_threads=1


* trim search: the comparator over every trim code, then the SAR's six decisions
dc vtrimset 0 63 1
let cmpv = v(cmp)
let trimv = v(trimc)
let half = v(vddd)[0] / 2
let trim = 0
let bitv = 32
while bitv > 0.5
  let trial = trim + bitv
  let index = 0
  let found = -1
  while index < 64
    if abs(trimv[index] - trial) < 0.5
      let found = index
    end
    let index = index + 1
  end
  if found < 0
    echo "trim search: trial $&trial not in the sweep"
    quit 1
  end
  if cmpv[found] > half
    let trim = trial
  end
  let bitv = bitv / 2
end
echo "trim = $&trim"

* pin swept after release
alter vtrimset dc = $&trim
alter vmode dc = 0
dc vforce 0.9 2.6 0.1
wrdata leak.dat v(code) i(vprobe)
.endc
.end
