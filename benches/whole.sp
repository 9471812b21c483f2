* whole: igl_analog with igl_ctrl in d_cosim, from power-up through calibration, a code walk and a full-scale step

.include $ROOT/spice/igl_coarse_array.spice
.include $ROOT/spice/igl_core.spice
.include $ROOT/spice/igl_dac.spice
.include $ROOT/spice/igl_analog.spice

* supplies: VDDA first, VDDD {vddd_delay} later; the logic's drivers have their own VDDD
.param vddd_delay=2u
.param t_offset={vddd_delay-2u}
.csparam t_stop={235u+t_offset}
vvdda VDDA 0 pwl(0 0 2u {vdd})
* Edges every 10 ns while VDDA ramps keep the time steps short there: with our own extraction of the array the
* slow corner's power-up died at VDDA near 0.5 V (timestep too small at IBIAS) when steps grew freely.
vstartup STARTUP 0 pulse(0 1 0 5n 5n 5n 20n 110)
rstartup STARTUP 0 1k
vvddd VDDD 0 pwl(0 0 {2u+vddd_delay} 0 {4u+vddd_delay} {vddd})
vvddl VDDL 0 pwl(0 0 {2u+vddd_delay} 0 {4u+vddd_delay} {vddd})

* bias and reference, each running out of compliance at its rail. The bias source leaves compliance smoothly,
* because its kink at VDDA = IBIAS stopped the slow corner's power-up once the shifters had keepers, and its
* exponent is bounded, because a Newton iterate far out made it overflow at fast.
bibias VDDA IBIAS i = {2u*ibias_rel} * tanh(0.02 * ln(1 + exp(min((v(VDDA) - v(IBIAS)) / 0.02, 50))) / 0.1)
ribias VDDA IBIAS 100meg
biref IREF 0 i = 51.2u * tanh(max(v(IREF), 0) / 0.05)
riref IREF 0 100meg
ciref IREF 0 2p

* 1 MHz clock, 5 ns edges through 50 Ohm
vclk CLKS 0 pulse(0 {vddd} {5u+vddd_delay} 5n 5n 495n 1u)
rclk CLKS CLK 50
cclk CLK 0 10f

* reset, 5 ns edges through 50 Ohm
.param t_rst=10u t_rst2={227u+t_offset}
vrst RSTS 0 pwl(0 0 {t_rst+vddd_delay} 0 {t_rst+vddd_delay+5n} {vddd} {t_rst2} {vddd} {t_rst2+5n} 0)
rrst RSTS RST_N 50
crst RST_N 0 10f

* user code: walk 0 1 31 32 33 511 512 992 1023 with 10 us dwells from 100 us, then 0 and a step to 1023 at 200 us,
* all later by the supply delay beyond 2 us
vcode0 CODES0 0 pwl(0 0 110.000u {0*vddd} 110.005u {1*vddd} 130.000u {1*vddd} 130.005u {0*vddd} 140.000u {0*vddd} 140.005u {1*vddd} 160.000u {1*vddd} 160.005u {0*vddd} 180.000u {0*vddd} 180.005u {1*vddd} 190.000u {1*vddd} 190.005u {0*vddd} 200.000u {0*vddd} 200.005u {1*vddd}) td={t_offset}
rcode0 CODES0 CODE0 50
vcode1 CODES1 0 pwl(0 0 120.000u {0*vddd} 120.005u {1*vddd} 130.000u {1*vddd} 130.005u {0*vddd} 150.000u {0*vddd} 150.005u {1*vddd} 160.000u {1*vddd} 160.005u {0*vddd} 180.000u {0*vddd} 180.005u {1*vddd} 190.000u {1*vddd} 190.005u {0*vddd} 200.000u {0*vddd} 200.005u {1*vddd}) td={t_offset}
rcode1 CODES1 CODE1 50
vcode2 CODES2 0 pwl(0 0 120.000u {0*vddd} 120.005u {1*vddd} 130.000u {1*vddd} 130.005u {0*vddd} 150.000u {0*vddd} 150.005u {1*vddd} 160.000u {1*vddd} 160.005u {0*vddd} 180.000u {0*vddd} 180.005u {1*vddd} 190.000u {1*vddd} 190.005u {0*vddd} 200.000u {0*vddd} 200.005u {1*vddd}) td={t_offset}
rcode2 CODES2 CODE2 50
vcode3 CODES3 0 pwl(0 0 120.000u {0*vddd} 120.005u {1*vddd} 130.000u {1*vddd} 130.005u {0*vddd} 150.000u {0*vddd} 150.005u {1*vddd} 160.000u {1*vddd} 160.005u {0*vddd} 180.000u {0*vddd} 180.005u {1*vddd} 190.000u {1*vddd} 190.005u {0*vddd} 200.000u {0*vddd} 200.005u {1*vddd}) td={t_offset}
rcode3 CODES3 CODE3 50
vcode4 CODES4 0 pwl(0 0 120.000u {0*vddd} 120.005u {1*vddd} 130.000u {1*vddd} 130.005u {0*vddd} 150.000u {0*vddd} 150.005u {1*vddd} 160.000u {1*vddd} 160.005u {0*vddd} 180.000u {0*vddd} 180.005u {1*vddd} 190.000u {1*vddd} 190.005u {0*vddd} 200.000u {0*vddd} 200.005u {1*vddd}) td={t_offset}
rcode4 CODES4 CODE4 50
vcode5 CODES5 0 pwl(0 0 130.000u {0*vddd} 130.005u {1*vddd} 160.000u {1*vddd} 160.005u {0*vddd} 170.000u {0*vddd} 170.005u {1*vddd} 190.000u {1*vddd} 190.005u {0*vddd} 200.000u {0*vddd} 200.005u {1*vddd}) td={t_offset}
rcode5 CODES5 CODE5 50
vcode6 CODES6 0 pwl(0 0 150.000u {0*vddd} 150.005u {1*vddd} 160.000u {1*vddd} 160.005u {0*vddd} 170.000u {0*vddd} 170.005u {1*vddd} 190.000u {1*vddd} 190.005u {0*vddd} 200.000u {0*vddd} 200.005u {1*vddd}) td={t_offset}
rcode6 CODES6 CODE6 50
vcode7 CODES7 0 pwl(0 0 150.000u {0*vddd} 150.005u {1*vddd} 160.000u {1*vddd} 160.005u {0*vddd} 170.000u {0*vddd} 170.005u {1*vddd} 190.000u {1*vddd} 190.005u {0*vddd} 200.000u {0*vddd} 200.005u {1*vddd}) td={t_offset}
rcode7 CODES7 CODE7 50
vcode8 CODES8 0 pwl(0 0 150.000u {0*vddd} 150.005u {1*vddd} 160.000u {1*vddd} 160.005u {0*vddd} 170.000u {0*vddd} 170.005u {1*vddd} 190.000u {1*vddd} 190.005u {0*vddd} 200.000u {0*vddd} 200.005u {1*vddd}) td={t_offset}
rcode8 CODES8 CODE8 50
vcode9 CODES9 0 pwl(0 0 160.000u {0*vddd} 160.005u {1*vddd} 190.000u {1*vddd} 190.005u {0*vddd} 200.000u {0*vddd} 200.005u {1*vddd}) td={t_offset}
rcode9 CODES9 CODE9 50

* into the logic; one threshold, because a level between two would give Verilog a second edge
ain [CLK RST_N CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CMP]
+ [d_clk d_rst_n d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_cmp] to_logic
.model to_logic adc_bridge(in_low={vddd/2} in_high={vddd/2})

* the logic: node order follows igl_ctrl's ports, every vector most significant bit first
actrl [d_clk d_rst_n d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_cmp]
+ [
+ d_row3 d_row2 d_row1 d_row0 d_col7 d_col6 d_col5 d_col4
+ d_col3 d_col2 d_col1 d_col0 d_fine30 d_fine29 d_fine28 d_fine27
+ d_fine26 d_fine25 d_fine24 d_fine23 d_fine22 d_fine21 d_fine20 d_fine19
+ d_fine18 d_fine17 d_fine16 d_fine15 d_fine14 d_fine13 d_fine12 d_fine11
+ d_fine10 d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3
+ d_fine2 d_fine1 d_fine0 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1
+ d_trim0 d_cmp_en d_cal_en d_rel d_hold d_oa3_en d_done d_cal_sat
+ d_trim_out5 d_trim_out4 d_trim_out3 d_trim_out2 d_trim_out1 d_trim_out0
+ ] igl_ctrl
.model igl_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/igl_ctrl.vvp"]

aout [
+ d_row3 d_row2 d_row1 d_row0 d_col7 d_col6 d_col5 d_col4
+ d_col3 d_col2 d_col1 d_col0 d_fine30 d_fine29 d_fine28 d_fine27
+ d_fine26 d_fine25 d_fine24 d_fine23 d_fine22 d_fine21 d_fine20 d_fine19
+ d_fine18 d_fine17 d_fine16 d_fine15 d_fine14 d_fine13 d_fine12 d_fine11
+ d_fine10 d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3
+ d_fine2 d_fine1 d_fine0 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1
+ d_trim0 d_cmp_en d_cal_en d_rel d_hold d_oa3_en d_done d_cal_sat
+ d_trim_out5 d_trim_out4 d_trim_out3 d_trim_out2 d_trim_out1 d_trim_out0
+ ] [
+ a_row3 a_row2 a_row1 a_row0 a_col7 a_col6 a_col5 a_col4
+ a_col3 a_col2 a_col1 a_col0 a_fine30 a_fine29 a_fine28 a_fine27
+ a_fine26 a_fine25 a_fine24 a_fine23 a_fine22 a_fine21 a_fine20 a_fine19
+ a_fine18 a_fine17 a_fine16 a_fine15 a_fine14 a_fine13 a_fine12 a_fine11
+ a_fine10 a_fine9 a_fine8 a_fine7 a_fine6 a_fine5 a_fine4 a_fine3
+ a_fine2 a_fine1 a_fine0 a_trim5 a_trim4 a_trim3 a_trim2 a_trim1
+ a_trim0 a_cmp_en a_cal_en a_rel a_hold a_oa3_en a_done a_cal_sat
+ a_trim_out5 a_trim_out4 a_trim_out3 a_trim_out2 a_trim_out1 a_trim_out0
+ ] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vddd} t_rise=1n t_fall=1n)

* the logic's output drivers, as transistors
xbrow0 ROW0 a_row0 VDDL 0 sg13g2_buf_1
xbrow1 ROW1 a_row1 VDDL 0 sg13g2_buf_1
xbrow2 ROW2 a_row2 VDDL 0 sg13g2_buf_1
xbrow3 ROW3 a_row3 VDDL 0 sg13g2_buf_1
xbcol0 COL0 a_col0 VDDL 0 sg13g2_buf_1
xbcol1 COL1 a_col1 VDDL 0 sg13g2_buf_1
xbcol2 COL2 a_col2 VDDL 0 sg13g2_buf_1
xbcol3 COL3 a_col3 VDDL 0 sg13g2_buf_1
xbcol4 COL4 a_col4 VDDL 0 sg13g2_buf_1
xbcol5 COL5 a_col5 VDDL 0 sg13g2_buf_1
xbcol6 COL6 a_col6 VDDL 0 sg13g2_buf_1
xbcol7 COL7 a_col7 VDDL 0 sg13g2_buf_1
xbfine0 FINE0 a_fine0 VDDL 0 sg13g2_buf_1
xbfine1 FINE1 a_fine1 VDDL 0 sg13g2_buf_1
xbfine2 FINE2 a_fine2 VDDL 0 sg13g2_buf_1
xbfine3 FINE3 a_fine3 VDDL 0 sg13g2_buf_1
xbfine4 FINE4 a_fine4 VDDL 0 sg13g2_buf_1
xbfine5 FINE5 a_fine5 VDDL 0 sg13g2_buf_1
xbfine6 FINE6 a_fine6 VDDL 0 sg13g2_buf_1
xbfine7 FINE7 a_fine7 VDDL 0 sg13g2_buf_1
xbfine8 FINE8 a_fine8 VDDL 0 sg13g2_buf_1
xbfine9 FINE9 a_fine9 VDDL 0 sg13g2_buf_1
xbfine10 FINE10 a_fine10 VDDL 0 sg13g2_buf_1
xbfine11 FINE11 a_fine11 VDDL 0 sg13g2_buf_1
xbfine12 FINE12 a_fine12 VDDL 0 sg13g2_buf_1
xbfine13 FINE13 a_fine13 VDDL 0 sg13g2_buf_1
xbfine14 FINE14 a_fine14 VDDL 0 sg13g2_buf_1
xbfine15 FINE15 a_fine15 VDDL 0 sg13g2_buf_1
xbfine16 FINE16 a_fine16 VDDL 0 sg13g2_buf_1
xbfine17 FINE17 a_fine17 VDDL 0 sg13g2_buf_1
xbfine18 FINE18 a_fine18 VDDL 0 sg13g2_buf_1
xbfine19 FINE19 a_fine19 VDDL 0 sg13g2_buf_1
xbfine20 FINE20 a_fine20 VDDL 0 sg13g2_buf_1
xbfine21 FINE21 a_fine21 VDDL 0 sg13g2_buf_1
xbfine22 FINE22 a_fine22 VDDL 0 sg13g2_buf_1
xbfine23 FINE23 a_fine23 VDDL 0 sg13g2_buf_1
xbfine24 FINE24 a_fine24 VDDL 0 sg13g2_buf_1
xbfine25 FINE25 a_fine25 VDDL 0 sg13g2_buf_1
xbfine26 FINE26 a_fine26 VDDL 0 sg13g2_buf_1
xbfine27 FINE27 a_fine27 VDDL 0 sg13g2_buf_1
xbfine28 FINE28 a_fine28 VDDL 0 sg13g2_buf_1
xbfine29 FINE29 a_fine29 VDDL 0 sg13g2_buf_1
xbfine30 FINE30 a_fine30 VDDL 0 sg13g2_buf_1
xbtrim0 TRIM0 a_trim0 VDDL 0 sg13g2_buf_1
xbtrim1 TRIM1 a_trim1 VDDL 0 sg13g2_buf_1
xbtrim2 TRIM2 a_trim2 VDDL 0 sg13g2_buf_1
xbtrim3 TRIM3 a_trim3 VDDL 0 sg13g2_buf_1
xbtrim4 TRIM4 a_trim4 VDDL 0 sg13g2_buf_1
xbtrim5 TRIM5 a_trim5 VDDL 0 sg13g2_buf_1
xbcmp_en CMP_EN a_cmp_en VDDL 0 sg13g2_buf_1
xbcal_en CAL_EN a_cal_en VDDL 0 sg13g2_buf_1
xbrel REL a_rel VDDL 0 sg13g2_buf_1
xbhold HOLD a_hold VDDL 0 sg13g2_buf_1
xboa3_en OA3_EN a_oa3_en VDDL 0 sg13g2_buf_1

* the IP, with its pin into 20 kOhm to 2.6 V and 5 pF through a 0 V probe
.param r_load=20k v_load=2.6
xdut VDDA VDDD VSS IOUT IBIAS IREF
+ ROW0 ROW1 ROW2 ROW3 COL0 COL1 COL2 COL3 COL4 COL5
+ COL6 COL7 FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7
+ FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15 FINE16 FINE17
+ FINE18 FINE19 FINE20 FINE21 FINE22 FINE23 FINE24 FINE25 FINE26 FINE27
+ FINE28 FINE29 FINE30 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CMP_EN
+ CAL_EN REL HOLD OA3_EN
+ CMP igl_analog
vvss VSS 0 0
ccmp CMP 0 5f
vprobe IOUT PIN 0
rload PIN VLOAD {r_load}
vload VLOAD 0 {v_load}
cload PIN 0 5p

.control
option num_threads=1 method=gear
* The sign-off reltol of 1e-4 doubles this transient's timepoints; 1e-3 still resolves 0.05 % of full scale
option reltol=1e-3
save i(vprobe) i(vvdda) i(vvddd) v(RST_N) v(a_done) v(a_cal_sat) v(a_trim_out5) v(a_trim_out4) v(a_trim_out3) v(a_trim_out2) v(a_trim_out1) v(a_trim_out0) v(REL) v(VDDA) v(VDDD) v(PIN)
tran 20n $&t_stop 0 200n uic
wrdata whole.dat i(vprobe) i(vvdda) i(vvddd) v(RST_N) v(a_done) v(a_cal_sat) v(a_trim_out5) v(a_trim_out4) v(a_trim_out3) v(a_trim_out2) v(a_trim_out1) v(a_trim_out0) v(REL) v(VDDA) v(VDDD)
rusage elapsed
.endc
.end
