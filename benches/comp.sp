* comp: igl_comp decision time, trip current and idle current

.param ratio=1.0065
.param iref=51.2u
.param ibal={iref/ratio}

* supplies and controls
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
von on 0 {vdd}
voff off 0 0

* step from 25 % below balance to 0.05 % above
idac1 ncal1 0 pwl(0 {0.75*ibal} 20u {0.75*ibal} 20.01u {1.0005*ibal})
iref1 iref1 0 {iref}
cref1 iref1 0 2p
bib1 ib1 0 i={ibias_rel*1u*tanh(max(v(ib1),0)/0.05)}
x1 vdda vddd 0 ncal1 iref1 ib1 on off on off cmp1 igl_comp
ccmp1 cmp1 0 20f

* step from 25 % above balance to 0.05 % below
idac2 ncal2 0 pwl(0 {1.25*ibal} 20u {1.25*ibal} 20.01u {0.9995*ibal})
iref2 iref2 0 {iref}
cref2 iref2 0 2p
bib2 ib2 0 i={ibias_rel*1u*tanh(max(v(ib2),0)/0.05)}
x2 vdda vddd 0 ncal2 iref2 ib2 on off on off cmp2 igl_comp
ccmp2 cmp2 0 20f

* DC sweep of the DAC current for the trip point
idac3 ncal3 0 {ibal}
iref3 iref3 0 {iref}
bib3 ib3 0 i={ibias_rel*1u*tanh(max(v(ib3),0)/0.05)}
x3 vdda vddd 0 ncal3 iref3 ib3 on off on off cmp3 igl_comp

* everything off, NCAL held at a mid output level and the IREF source parked
vdda4 vdda4 0 {vdd}
vddd4 vddd4 0 {vddd}
vncal4 ncal4 0 1.7
bib4 ib4 0 i={ibias_rel*1u*tanh(max(v(ib4),0)/0.05)}
x4 vdda4 vddd4 0 ncal4 0 ib4 off on off on cmp4 igl_comp
ccmp4 cmp4 0 20f

* S_CAL leakage into NCAL at both ends of the output range
vncal5 ncal5 0 0.9
vncal6 ncal6 0 2.6
bib5 ib5 0 i={ibias_rel*1u*tanh(max(v(ib5),0)/0.05)}
bib6 ib6 0 i={ibias_rel*1u*tanh(max(v(ib6),0)/0.05)}
x5 vdda vddd 0 ncal5 0 ib5 off on off on cmp5 igl_comp
x6 vdda vddd 0 ncal6 0 ib6 off on off on cmp6 igl_comp

.control
option num_threads=1
option method=gear reltol=1e-4

* trip point
dc idac3 50.80u 50.95u 0.0002u
let logic_half = v(vddd)[0]/2
meas dc i_trip when v(cmp3)=logic_half cross=1
let ibal = 51.2e-6/1.0065
let trip_err_pct = 100*(i_trip - ibal)/ibal
meas dc v_nd find v(x3.nd) at=50.87u
meas dc v_ncal find v(ncal3) at=50.87u
meas dc v_iref find v(iref3) at=50.87u
echo "trip_err_pct = $&trip_err_pct"
echo "v_nd = $&v_nd"
echo "v_ncal = $&v_ncal"
echo "v_iref = $&v_iref"

* ratio sigma from the mirror areas, two 600 um2 halves in series per side
dc idac3 50.6u 51.1u 0.1u
meas dc vnd_lo find v(x3.nd) at=50.6u
meas dc vnd_hi find v(x3.nd) at=51.1u
let gm_over_i = ln(51.1/50.6)/(vnd_lo - vnd_hi)
let area = 1200
let sigma_one = sqrt((gm_over_i*4.5e-3)^2 + (0.4e-2)^2)/sqrt(area)
let mirror_sigma_pct = 100*sqrt(2)*sigma_one
echo "mirror_gm_over_i = $&gm_over_i"
echo "mirror_sigma_pct = $&mirror_sigma_pct"

* NCAL headroom at the largest untrimmed DAC current
dc idac3 63u 64u 1u
meas dc v_ncal_64u find v(ncal3) at=64u
echo "v_ncal_64u = $&v_ncal_64u"

* decision after the step, idle current
save vddd cmp1 cmp2 x1.nsum x1.nd x2.nsum x2.nd iref1 iref2 vdda4#branch vddd4#branch vncal4#branch vncal5#branch vncal6#branch
tran 10n 40u
let logic_half = v(vddd)[0]/2
meas tran t_hi when v(cmp1)=logic_half rise=1 from=20u
meas tran t_lo when v(cmp2)=logic_half fall=1 from=20u
meas tran cmp1_before find v(cmp1) at=19.9u
meas tran cmp2_before find v(cmp2) at=19.9u
meas tran ia_off avg i(vdda4) from=30u to=40u
meas tran id_off avg i(vddd4) from=30u to=40u
meas tran il4 avg i(vncal4) from=30u to=40u
meas tran il5 avg i(vncal5) from=30u to=40u
meas tran il6 avg i(vncal6) from=30u to=40u
let i_scal_leak_max_na = 1e9*abs(il5)
if 1e9*abs(il4) > i_scal_leak_max_na
  let i_scal_leak_max_na = 1e9*abs(il4)
end
if 1e9*abs(il6) > i_scal_leak_max_na
  let i_scal_leak_max_na = 1e9*abs(il6)
end
let t_decide_hi_us = 1e6*(t_hi - 20.005u)
let t_decide_lo_us = 1e6*(t_lo - 20.005u)
let i_off_na = -1e9*(ia_off + id_off)
echo "t_decide_hi_us = $&t_decide_hi_us"
echo "t_decide_lo_us = $&t_decide_lo_us"
echo "cmp_before_hi_step_v = $&cmp1_before"
echo "cmp_before_lo_step_v = $&cmp2_before"
echo "i_off_na = $&i_off_na"
echo "i_scal_leak_max_na = $&i_scal_leak_max_na"
.endc
.end
