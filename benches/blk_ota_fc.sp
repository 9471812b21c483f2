igl_ota_fc testbench: OA1 on MC1 and OA2 on the fine gates, loop gain by double injection
.param vref=0.45

* supplies and references
vdda vdda 0 {vdd}
vsup1 vdda vdda1 0
vsup2 vdda vdda2 0
vref ref 0 {vref}
vout nout 0 0.9

* OA1 on MC1, units as ideal sinks
* The units and the fine sink stay at the trimmed 1.6 uA at every corner, because calibration takes out
* the bias spread.
ib1 ib1 0 {1u*ibias_rel}
xoa1 vdda1 0 ref nc out1 ib1 igl_ota_fc
vinj1 gate1 out1 dc 0 ac 0
iinj1 0 gate1 dc 0 ac 0
xmc1 nout gate1 nc 0 sg13_hv_nmos w=40u l=1u ng=4
iunits nc 0 1.6u
cnc nc 0 1.5p

* OA2 on the 32 fine gates
ib2 ib2 0 {1u*ibias_rel}
xoa2 vdda2 0 ref nf out2 ib2 igl_ota_fc
vinj2 vgf out2 dc 0 ac 0
iinj2 0 vgf dc 0 ac 0
xf0 nout vgf nf 0 sg13_hv_nmos w=2u l=4u ng=1
xf1 nout vgf nf 0 sg13_hv_nmos w=2u l=4u ng=1
xf2 nout vgf nf 0 sg13_hv_nmos w=2u l=4u ng=1
xf3 nout vgf nf 0 sg13_hv_nmos w=2u l=4u ng=1
xf4 nout vgf nf 0 sg13_hv_nmos w=2u l=4u ng=1
xf5 nout vgf nf 0 sg13_hv_nmos w=2u l=4u ng=1
xf6 nout vgf nf 0 sg13_hv_nmos w=2u l=4u ng=1
xf7 nout vgf nf 0 sg13_hv_nmos w=2u l=4u ng=1
xf8 nout vgf nf 0 sg13_hv_nmos w=2u l=4u ng=1
xf9 nout vgf nf 0 sg13_hv_nmos w=2u l=4u ng=1
xf10 nout vgf nf 0 sg13_hv_nmos w=2u l=4u ng=1
xf11 nout vgf nf 0 sg13_hv_nmos w=2u l=4u ng=1
xf12 nout vgf nf 0 sg13_hv_nmos w=2u l=4u ng=1
xf13 nout vgf nf 0 sg13_hv_nmos w=2u l=4u ng=1
xf14 nout vgf nf 0 sg13_hv_nmos w=2u l=4u ng=1
xf15 nout vgf nf 0 sg13_hv_nmos w=2u l=4u ng=1
xf16 nout vgf nf 0 sg13_hv_nmos w=2u l=4u ng=1
xf17 nout vgf nf 0 sg13_hv_nmos w=2u l=4u ng=1
xf18 nout vgf nf 0 sg13_hv_nmos w=2u l=4u ng=1
xf19 nout vgf nf 0 sg13_hv_nmos w=2u l=4u ng=1
xf20 nout vgf nf 0 sg13_hv_nmos w=2u l=4u ng=1
xf21 nout vgf nf 0 sg13_hv_nmos w=2u l=4u ng=1
xf22 nout vgf nf 0 sg13_hv_nmos w=2u l=4u ng=1
xf23 nout vgf nf 0 sg13_hv_nmos w=2u l=4u ng=1
xf24 nout vgf nf 0 sg13_hv_nmos w=2u l=4u ng=1
xf25 nout vgf nf 0 sg13_hv_nmos w=2u l=4u ng=1
xf26 nout vgf nf 0 sg13_hv_nmos w=2u l=4u ng=1
xf27 nout vgf nf 0 sg13_hv_nmos w=2u l=4u ng=1
xf28 nout vgf nf 0 sg13_hv_nmos w=2u l=4u ng=1
xf29 nout vgf nf 0 sg13_hv_nmos w=2u l=4u ng=1
xf30 nout vgf nf 0 sg13_hv_nmos w=2u l=4u ng=1
xf31 nout vgf nf 0 sg13_hv_nmos w=2u l=4u ng=1
iunit nf 0 1.6u
cnf nf 0 1p

.control
set noaskquit
let pm_min = 1000
let oa1_pm_min = 1000
let oa2_pm_min = 1000
let oa1_ugf_min = 1e12
let oa1_ugf_max = 0
let oa2_ugf_min = 1e12
let oa2_ugf_max = 0
let gain_min = 1000
let margin_min = 99
let offset_max = 0
let idd_max = 0

* VREF moves from 0.35 to 0.6 V over corners, so both ends run at each corner.
foreach vr 0.35 0.6
  alter vref dc=$vr
  foreach vo 0.9 2.6
    alter vout dc=$vo
    foreach nu 1 31 40
      alter iunits dc=$nu*1.6e-6

      * operating point
      op
      let idd1 = i(vsup1)*1e6
      let idd2 = i(vsup2)*1e6
      let off1 = (v(nc)-v(ref))*1e3
      let off2 = (v(nf)-v(ref))*1e3
      if abs(off1) > offset_max
        let offset_max = abs(off1)
      end
      if abs(off2) > offset_max
        let offset_max = abs(off2)
      end
      if idd1 > idd_max
        let idd_max = idd1
      end
      if idd2 > idd_max
        let idd_max = idd2
      end
      echo "op vref $vr vout $vo units $nu: oa1 offset $&off1 mV idd $&idd1 uA out $&v(out1) / oa2 offset $&off2 mV idd $&idd2 uA out $&v(out2)"

      * voltage injection
      alter vinj1 acmag=1
      alter vinj2 acmag=1
      alter iinj1 acmag=0
      alter iinj2 acmag=0
      ac dec 20 1 1g
      let tv1 = -v(out1)/v(gate1)
      let tv2 = -v(out2)/v(vgf)
      set vplot = $curplot

      * current injection
      alter vinj1 acmag=0
      alter vinj2 acmag=0
      alter iinj1 acmag=1
      alter iinj2 acmag=1
      ac dec 20 1 1g
      let ti1 = i(vinj1)/(1-i(vinj1))
      let ti2 = i(vinj2)/(1-i(vinj2))
      let tva = {$vplot}.tv1
      let tvb = {$vplot}.tv2
      let t1 = (tva*ti1-1)/(tva+ti1+2)
      let t2 = (tvb*ti2-1)/(tvb+ti2+2)

      * unity crossing, both loops
      foreach loop 1 2
        if $loop = 1
          let tl = t1
        else
          let tl = t2
        end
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
        if margin < margin_min
          let margin_min = margin
        end
        if gain < gain_min
          let gain_min = gain
        end
        if pm < pm_min
          let pm_min = pm
        end
        if $loop = 1
          if pm < oa1_pm_min
            let oa1_pm_min = pm
          end
          if ugf < oa1_ugf_min
            let oa1_ugf_min = ugf
          end
          if ugf > oa1_ugf_max
            let oa1_ugf_max = ugf
          end
          echo "oa1 vref $vr vout $vo units $nu: pm $&pm deg, ugf $&ugf Hz, gain $&gain dB, margin $&margin dB"
        else
          if pm < oa2_pm_min
            let oa2_pm_min = pm
          end
          if ugf < oa2_ugf_min
            let oa2_ugf_min = ugf
          end
          if ugf > oa2_ugf_max
            let oa2_ugf_max = ugf
          end
          echo "oa2 vref $vr vout $vo: pm $&pm deg, ugf $&ugf Hz, gain $&gain dB, margin $&margin dB"
        end
      end
      destroy all
    end
  end
end

* output floor with no unit on
* NC has no sink here and floats up, so OA1 sits on its floor clamp.
alter vref dc=0.45
alter vout dc=1.5
alter iunits dc=0
op
let floor = v(out1)-v(ref)
echo "oa1_floor_v = $&floor"
alter iunits dc=1.6e-6
op
let one_unit = v(gate1)-v(ref)
echo "oa1_gate_one_unit_v = $&one_unit"

let oa1_ugf_min = oa1_ugf_min/1e6
let oa1_ugf_max = oa1_ugf_max/1e6
let oa2_ugf_min = oa2_ugf_min/1e6
let oa2_ugf_max = oa2_ugf_max/1e6
echo "pm_deg = $&pm_min"
echo "oa1_pm_deg = $&oa1_pm_min"
echo "oa2_pm_deg = $&oa2_pm_min"
echo "oa1_ugf_min_mhz = $&oa1_ugf_min"
echo "oa1_ugf_max_mhz = $&oa1_ugf_max"
echo "oa2_ugf_min_mhz = $&oa2_ugf_min"
echo "oa2_ugf_max_mhz = $&oa2_ugf_max"
echo "gain_min_db = $&gain_min"
echo "gain_margin_db = $&margin_min"
echo "offset_max_mv = $&offset_max"
echo "idd_max_ua = $&idd_max"
.endc

.end
