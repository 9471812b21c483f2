igl_ota_miller testbench: OA3 as the NDUM follower, loop gain by double injection

* supplies
vdda vdda 0 {vdd}
vsup vdda vdda3 0
vin nout 0 0.9

* OA3 following NOUT onto NDUM, fine units as an ideal sink
ib3 ib3 0 {1u*ibias_rel}
ven en 0 {vdd}
venb enb 0 0
xoa3 vdda3 0 nout fb ndum ib3 en enb igl_ota_miller
vinj fb ndum dc 0 ac 0
iinj 0 fb dc 0 ac 0
cdum ndum 0 0.5p
idum ndum 0 0

* disabled copy, output forced
ib4 ib4 0 {1u*ibias_rel}
xoff vdda 0 nout noff noff ib4 0 vdda igl_ota_miller

* start-up with the input below range, as at release: NOUT drooped to VSS, then the pin lifts it
vdda4 vdda4 0 {vdd}
vinst ninst 0 pwl(0 0 3u 0 3.1u 0.9 13u 0.9 13.1u 0 16u 0 16.1u 2.6 26u 2.6)
venst enst 0 pwl(0 0 1u 0 1.01u {vdd})
venbst enbst 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
ib5 ib5 0 {1u*ibias_rel}
xst vdda4 0 ninst ndst ndst ib5 enst enbst igl_ota_miller
cdst ndst 0 0.5p
idst ndst 0 1.6u
vforce nforce 0 1.5
vprobe nforce noff 0

.control
set noaskquit
let pm_min = 1000
let ugf_min = 1e12
let ugf_max = 0
let gain_min = 1000
let margin_min = 99
let err_max = 0
let err_low = 0
let err_high = 0
let idd_max = 0

* follower error and supply current at the ends of the input range
foreach vi 0.85 2.65
  alter vin dc=$vi
  foreach id 0 1.6e-6 2.2e-6
    alter idum dc=$id
    op
    let err = (v(ndum)-v(nout))*1e3
    let idd = i(vsup)*1e6
    echo "op vin $vi idum $id: error $&err mV, idd $&idd uA, x $&v(xoa3.x)"
    if abs(err) > err_max
      let err_max = abs(err)
    end
    if $vi < 1
      if abs(err) > err_low
        let err_low = abs(err)
      end
    else
      if abs(err) > err_high
        let err_high = abs(err)
      end
    end
    if idd > idd_max
      let idd_max = idd
    end
    destroy all
  end
end

* loop gain
foreach vi 0.9 2.6
  alter vin dc=$vi
  foreach id 0 1.6e-6 2.2e-6
    alter idum dc=$id

    alter vinj acmag=1
    alter iinj acmag=0
    ac dec 20 1 1g
    let tv = -v(ndum)/v(fb)
    set vplot = $curplot

    alter vinj acmag=0
    alter iinj acmag=1
    ac dec 20 1 1g
    let ti = i(vinj)/(1-i(vinj))
    let tva = {$vplot}.tv
    let tl = (tva*ti-1)/(tva+ti+2)

    let mag = abs(tl)
    let ph = cph(tl)*180/pi
    let npts = length(mag)
    let k = 1
    let ugf = 0
    let pm = 0
    while k < npts
      if mag[k] < 1
        let frac = log(mag[k-1])/(log(mag[k-1])-log(mag[k]))
        let ugf = real(frequency[k-1])*exp(frac*log(real(frequency[k])/real(frequency[k-1])))
        let pm = 180 + ph[k-1] + frac*(ph[k]-ph[k-1])
        break
      end
      let k = k + 1
    end
    let margin = 99
    while k < npts
      if ph[k] < -180
        if -db(mag[k]) < margin
          let margin = -db(mag[k])
        end
      end
      let k = k + 1
    end
    let gain = db(mag[0])
    echo "oa3 vin $vi idum $id: pm $&pm deg, ugf $&ugf Hz, gain $&gain dB, margin $&margin dB"
    if pm < pm_min
      let pm_min = pm
    end
    if ugf < ugf_min
      let ugf_min = ugf
    end
    if ugf > ugf_max
      let ugf_max = ugf
    end
    if margin < margin_min
      let margin_min = margin
    end
    if gain < gain_min
      let gain_min = gain
    end
    destroy all
  end
end

* output leakage with the output stage off
foreach vf 0.9 2.6
  alter vforce dc=$vf
  op
  let leak = i(vprobe)*1e9
  echo "off vout $vf: output current $&leak nA"
  destroy all
end
let iddoff = 0
op
let iddoff = (i(vdda)+i(vsup))*(-1e6)
echo "idd_off_ua = $&iddoff"

let ugf_min = ugf_min/1e6
let ugf_max = ugf_max/1e6
echo "pm_deg = $&pm_min"
echo "ugf_min_mhz = $&ugf_min"
echo "ugf_max_mhz = $&ugf_max"
echo "gain_min_db = $&gain_min"
echo "gain_margin_db = $&margin_min"
echo "err_in_0p85_mv = $&err_low"
echo "err_in_2p65_mv = $&err_high"
echo "err_max_mv = $&err_max"
echo "idd_max_ua = $&idd_max"

* start-up: time for NDUM to follow the input within 10 mV after each step
tran 10n 26u 0 50n
let error = abs(v(ndst) - v(ninst))
let n = length(time)
let k = 0
let start_low = 0
let start_high = 0
while k < n
  if time[k] > 3.1u
    if time[k] < 13u
      if error[k] > 0.01
        let start_low = time[k] - 3.1u
      end
    end
  end
  if time[k] > 16.1u
    if error[k] > 0.01
      let start_high = time[k] - 16.1u
    end
  end
  let k = k + 1
end
let start_low_us = start_low * 1e6
let start_high_us = start_high * 1e6
let final_low = error[n-1]
echo "start_0p9_us = $&start_low_us"
echo "start_2p6_us = $&start_high_us"
.endc

.end
