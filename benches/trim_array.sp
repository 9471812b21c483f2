* trim_array: steps of the reference width over TRIM 0 to 63, coarse array alone at code 1023

vdda VDDA 0 {vdd}

* reference current into the diode
ivg 0 VG {16u*ibias_rel}

* NC and NF held at 0.5 V, read in 0 V probes
vnc nc_src 0 0.5
vncp nc_src NC 0
vnf nf_src 0 0.5
vnfp nf_src NF 0

* code 1023: ROW3 and COL0 high
vhi sel_hi 0 {vdd}
vlo sel_lo 0 0
rrow0 sel_lo ROW0 200
rrow1 sel_lo ROW1 200
rrow2 sel_lo ROW2 200
rrow3 sel_hi ROW3 200
rcol0 sel_hi COL0 200
rcol1 sel_lo COL1 200
rcol2 sel_lo COL2 200
rcol3 sel_lo COL3 200
rcol4 sel_lo COL4 200
rcol5 sel_lo COL5 200
rcol6 sel_lo COL6 200
rcol7 sel_lo COL7 200

* TRIM follows a Gray code, so each code switches one segment: a binary count, which switches several at each
* carry, took 22,226 Newton iterations at slow. The sweep runs over points, 24 to a code, and starts with a third
* of a code at TRIM 0: where the cold start needs ngspice's fallbacks its solution can be a little off, and the
* repeated points converge from it by Newton alone. Only the points at whole codes are measured.
*
* A segment's switch and off clamp are never on together: ramped together they shorted VG to VSS (0.09 V at slow)
* and VG then came back by 0.85 V in one point, which took up to 1,300 iterations and gmin stepping. Newton also
* overshoots when a switch gate falls by more than about 0.1 V through the knee, where DT starts to follow it
* down, so a falling switch line takes 20 fine steps from 0.65 to 0.1 of vdd. Rising lines need no care.
vtrim tidx 0 0
.func bit(x, w) {floor(max(x, 0) / w + 0.001) - 2 * floor(max(x, 0) / (2 * w) + 0.001)}
.func gray(x, w) {abs(bit(x, w) - bit(x, 2 * w))}
.func code(n) {floor(n / 24 + 0.001)}
.func slot(n) {n - 24 * code(n)}
.func falling(j) {pwl(min(max(j, 0), 22), 0, 1, 1, 0.65, 21, 0.1, 22, 0)}
.func rising(j) {min(max((j - 1) / 22, 0), 1)}
.func closing(j) {min(max(j - 22, 0), 1)}
.func opening(j) {1 - min(max(j, 0), 1)}
.func switchline(a, b, j) {a * b + a * (1 - b) * falling(j) + (1 - a) * b * rising(j)}
.func clampline(a, b, j) {(1 - a) * (1 - b) + a * (1 - b) * closing(j) + (1 - a) * b * opening(j)}
.func trimline(n, w) {switchline(gray(code(n), w), gray(code(n) + 1, w), slot(n))}
.func trimbline(n, w) {clampline(gray(code(n), w), gray(code(n) + 1, w), slot(n))}
btrim0 t0 0 v = {vdd} * trimline(v(tidx), 1)
btrim1 t1 0 v = {vdd} * trimline(v(tidx), 2)
btrim2 t2 0 v = {vdd} * trimline(v(tidx), 4)
btrim3 t3 0 v = {vdd} * trimline(v(tidx), 8)
btrim4 t4 0 v = {vdd} * trimline(v(tidx), 16)
btrim5 t5 0 v = {vdd} * trimline(v(tidx), 32)
btrimval trim_value 0 v = (v(t0) + 2 * v(t1) + 4 * v(t2) + 8 * v(t3) + 16 * v(t4) + 32 * v(t5)) / {vdd}
btrimb0 tb0 0 v = {vdd} * trimbline(v(tidx), 1)
btrimb1 tb1 0 v = {vdd} * trimbline(v(tidx), 2)
btrimb2 tb2 0 v = {vdd} * trimbline(v(tidx), 4)
btrimb3 tb3 0 v = {vdd} * trimbline(v(tidx), 8)
btrimb4 tb4 0 v = {vdd} * trimbline(v(tidx), 16)
btrimb5 tb5 0 v = {vdd} * trimbline(v(tidx), 32)
rtrim0 t0 TRIM0 200
rtrim1 t1 TRIM1 200
rtrim2 t2 TRIM2 200
rtrim3 t3 TRIM3 200
rtrim4 t4 TRIM4 200
rtrim5 t5 TRIM5 200
rtrimb0 tb0 TRIMB0 200
rtrimb1 tb1 TRIMB1 200
rtrimb2 tb2 TRIMB2 200
rtrimb3 tb3 TRIMB3 200
rtrimb4 tb4 TRIMB4 200
rtrimb5 tb5 TRIMB5 200

* Nodes held only by leakage, such as the NAND stack node of each unselected cell, keep the extracted array's
* sweep from converging where a trim segment turns off; a 10 GOhm shunt on every node steadies them and moves the
* measured currents by well under a nanoampere.
.option rshunt=1e10

x1 VDDA 0 VG NC NF ROW0 ROW1 ROW2 ROW3 COL0 COL1 COL2 COL3 COL4 COL5 COL6 COL7
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 TRIMB5 igl_coarse_array

.control
option num_threads=1
option klu
save i(vncp) i(vnfp) v(VG) v(trim_value)
dc vtrim -8 1512 1
rusage totiter

* The reference width goes as 1/I, so its steps are taken on 1/I and scaled by their mean. A sweep that stopped
* early prints no figure.
let isum = i(vncp) + i(vnfp)
let points = length(isum)
if points = 1521
  let applied = v(trim_value)
  let itot = vector(64)
  let i = 0
  while i < 64
    let k = 24 * i + 8
    let code = floor(applied[k] + 0.5)
    let itot[code] = isum[k]
    let i = i + 1
  end
  let width = 1 / itot
  let step = width[1,63] - width[0,62]
  let mean_step = (width[63] - width[0]) / 63
  let ratio = step / mean_step
  let trim_step_max = vecmax(ratio)
  let trim_step_min = vecmin(ratio)
  let fs_trim0_ua = itot[0] * 1e6
  let fs_trim63_ua = itot[63] * 1e6
  echo "trim_step_max = $&trim_step_max"
  echo "trim_step_min = $&trim_step_min"
  echo "fs_trim0_ua = $&fs_trim0_ua"
  echo "fs_trim63_ua = $&fs_trim63_ua"
else
  echo "trim_array: the sweep stopped after $&points of 1521 points"
end
.endc

.end
