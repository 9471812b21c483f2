igl_ctrl co-simulation: RTL in Icarus through d_cosim, outputs through sg13g2_buf_1

* Needs `make cosim` first, and runs from the project root so that build/ is found.
.include sg13g2_stdcell.spice

.option num_threads=1

* Supplies and stimuli
vvddd vddd 0 {vddd}
vclk clk 0 pulse(0 {vddd} 0.5u 2n 2n 498n 1u)
vrst rst_n 0 pwl(0 0 2.2u 0 2.202u {vddd})

* CODE is 255 until 90 us, then 256
vcode9 code9 0 0
vcode8 code8 0 pwl(0 0 90u 0 90.002u {vddd})
vcode7 code7 0 pwl(0 {vddd} 90u {vddd} 90.002u 0)
vcode6 code6 0 pwl(0 {vddd} 90u {vddd} 90.002u 0)
vcode5 code5 0 pwl(0 {vddd} 90u {vddd} 90.002u 0)
vcode4 code4 0 pwl(0 {vddd} 90u {vddd} 90.002u 0)
vcode3 code3 0 pwl(0 {vddd} 90u {vddd} 90.002u 0)
vcode2 code2 0 pwl(0 {vddd} 90u {vddd} 90.002u 0)
vcode1 code1 0 pwl(0 {vddd} 90u {vddd} 90.002u 0)
vcode0 code0 0 pwl(0 {vddd} 90u {vddd} 90.002u 0)

* Comparator stand-in: the DAC current stays above IREF up to TRIM 29
btrim trim_value 0 v = 32*u(v(trim5)-{vddd/2}) + 16*u(v(trim4)-{vddd/2}) + 8*u(v(trim3)-{vddd/2})
+ + 4*u(v(trim2)-{vddd/2}) + 2*u(v(trim1)-{vddd/2}) + u(v(trim0)-{vddd/2})
bcmp cmp_raw 0 v = {vddd} * u(29.5 - v(trim_value))
rcmp cmp_raw cmp 10k
ccmp cmp 0 10p

* Logic under test
ain [clk rst_n code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 cmp] [d_clk d_rst_n d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_cmp] to_logic
* One threshold, because an unknown level between two would give Verilog a second posedge (0 to x to 1)
.model to_logic adc_bridge(in_low={vddd/2} in_high={vddd/2})

* Nodes follow the port list of igl_ctrl, every vector MSB first. The ivlng shim garbles ports wider than 32 bits,
* so igl_ctrl is used as it is rather than behind a wrapper with one input and one output vector.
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
.model igl_ctrl d_cosim simulation="ivlng" sim_args=["build/cosim/igl_ctrl.vvp"]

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

* Output buffers as the analog part sees them
xbrow3 row3 a_row3 vddd 0 sg13g2_buf_1
xbrow2 row2 a_row2 vddd 0 sg13g2_buf_1
xbrow1 row1 a_row1 vddd 0 sg13g2_buf_1
xbrow0 row0 a_row0 vddd 0 sg13g2_buf_1
xbcol7 col7 a_col7 vddd 0 sg13g2_buf_1
xbcol6 col6 a_col6 vddd 0 sg13g2_buf_1
xbcol5 col5 a_col5 vddd 0 sg13g2_buf_1
xbcol4 col4 a_col4 vddd 0 sg13g2_buf_1
xbcol3 col3 a_col3 vddd 0 sg13g2_buf_1
xbcol2 col2 a_col2 vddd 0 sg13g2_buf_1
xbcol1 col1 a_col1 vddd 0 sg13g2_buf_1
xbcol0 col0 a_col0 vddd 0 sg13g2_buf_1
xbfine30 fine30 a_fine30 vddd 0 sg13g2_buf_1
xbfine29 fine29 a_fine29 vddd 0 sg13g2_buf_1
xbfine28 fine28 a_fine28 vddd 0 sg13g2_buf_1
xbfine27 fine27 a_fine27 vddd 0 sg13g2_buf_1
xbfine26 fine26 a_fine26 vddd 0 sg13g2_buf_1
xbfine25 fine25 a_fine25 vddd 0 sg13g2_buf_1
xbfine24 fine24 a_fine24 vddd 0 sg13g2_buf_1
xbfine23 fine23 a_fine23 vddd 0 sg13g2_buf_1
xbfine22 fine22 a_fine22 vddd 0 sg13g2_buf_1
xbfine21 fine21 a_fine21 vddd 0 sg13g2_buf_1
xbfine20 fine20 a_fine20 vddd 0 sg13g2_buf_1
xbfine19 fine19 a_fine19 vddd 0 sg13g2_buf_1
xbfine18 fine18 a_fine18 vddd 0 sg13g2_buf_1
xbfine17 fine17 a_fine17 vddd 0 sg13g2_buf_1
xbfine16 fine16 a_fine16 vddd 0 sg13g2_buf_1
xbfine15 fine15 a_fine15 vddd 0 sg13g2_buf_1
xbfine14 fine14 a_fine14 vddd 0 sg13g2_buf_1
xbfine13 fine13 a_fine13 vddd 0 sg13g2_buf_1
xbfine12 fine12 a_fine12 vddd 0 sg13g2_buf_1
xbfine11 fine11 a_fine11 vddd 0 sg13g2_buf_1
xbfine10 fine10 a_fine10 vddd 0 sg13g2_buf_1
xbfine9 fine9 a_fine9 vddd 0 sg13g2_buf_1
xbfine8 fine8 a_fine8 vddd 0 sg13g2_buf_1
xbfine7 fine7 a_fine7 vddd 0 sg13g2_buf_1
xbfine6 fine6 a_fine6 vddd 0 sg13g2_buf_1
xbfine5 fine5 a_fine5 vddd 0 sg13g2_buf_1
xbfine4 fine4 a_fine4 vddd 0 sg13g2_buf_1
xbfine3 fine3 a_fine3 vddd 0 sg13g2_buf_1
xbfine2 fine2 a_fine2 vddd 0 sg13g2_buf_1
xbfine1 fine1 a_fine1 vddd 0 sg13g2_buf_1
xbfine0 fine0 a_fine0 vddd 0 sg13g2_buf_1
xbtrim5 trim5 a_trim5 vddd 0 sg13g2_buf_1
xbtrim4 trim4 a_trim4 vddd 0 sg13g2_buf_1
xbtrim3 trim3 a_trim3 vddd 0 sg13g2_buf_1
xbtrim2 trim2 a_trim2 vddd 0 sg13g2_buf_1
xbtrim1 trim1 a_trim1 vddd 0 sg13g2_buf_1
xbtrim0 trim0 a_trim0 vddd 0 sg13g2_buf_1
xbcmp_en cmp_en a_cmp_en vddd 0 sg13g2_buf_1
xbcal_en cal_en a_cal_en vddd 0 sg13g2_buf_1
xbrel rel a_rel vddd 0 sg13g2_buf_1
xbhold hold a_hold vddd 0 sg13g2_buf_1
xboa3_en oa3_en a_oa3_en vddd 0 sg13g2_buf_1
xbdone done a_done vddd 0 sg13g2_buf_1
xbcal_sat cal_sat a_cal_sat vddd 0 sg13g2_buf_1
xbtrim_out5 trim_out5 a_trim_out5 vddd 0 sg13g2_buf_1
xbtrim_out4 trim_out4 a_trim_out4 vddd 0 sg13g2_buf_1
xbtrim_out3 trim_out3 a_trim_out3 vddd 0 sg13g2_buf_1
xbtrim_out2 trim_out2 a_trim_out2 vddd 0 sg13g2_buf_1
xbtrim_out1 trim_out1 a_trim_out1 vddd 0 sg13g2_buf_1
xbtrim_out0 trim_out0 a_trim_out0 vddd 0 sg13g2_buf_1

* Readback of the buffered lines as numbers
brow_value row_value 0 v = 1*u(v(row0)-{vddd/2}) + 2*u(v(row1)-{vddd/2}) + 4*u(v(row2)-{vddd/2}) + 8*u(v(row3)-{vddd/2})
bcol_value col_value 0 v = 1*u(v(col0)-{vddd/2}) + 2*u(v(col1)-{vddd/2}) + 4*u(v(col2)-{vddd/2}) + 8*u(v(col3)-{vddd/2})
+ + 16*u(v(col4)-{vddd/2}) + 32*u(v(col5)-{vddd/2}) + 64*u(v(col6)-{vddd/2}) + 128*u(v(col7)-{vddd/2})
bfine_count fine_count 0 v = 1*u(v(fine0)-{vddd/2}) + 1*u(v(fine1)-{vddd/2}) + 1*u(v(fine2)-{vddd/2}) + 1*u(v(fine3)-{vddd/2})
+ + 1*u(v(fine4)-{vddd/2}) + 1*u(v(fine5)-{vddd/2}) + 1*u(v(fine6)-{vddd/2}) + 1*u(v(fine7)-{vddd/2})
+ + 1*u(v(fine8)-{vddd/2}) + 1*u(v(fine9)-{vddd/2}) + 1*u(v(fine10)-{vddd/2}) + 1*u(v(fine11)-{vddd/2})
+ + 1*u(v(fine12)-{vddd/2}) + 1*u(v(fine13)-{vddd/2}) + 1*u(v(fine14)-{vddd/2}) + 1*u(v(fine15)-{vddd/2})
+ + 1*u(v(fine16)-{vddd/2}) + 1*u(v(fine17)-{vddd/2}) + 1*u(v(fine18)-{vddd/2}) + 1*u(v(fine19)-{vddd/2})
+ + 1*u(v(fine20)-{vddd/2}) + 1*u(v(fine21)-{vddd/2}) + 1*u(v(fine22)-{vddd/2}) + 1*u(v(fine23)-{vddd/2})
+ + 1*u(v(fine24)-{vddd/2}) + 1*u(v(fine25)-{vddd/2}) + 1*u(v(fine26)-{vddd/2}) + 1*u(v(fine27)-{vddd/2})
+ + 1*u(v(fine28)-{vddd/2}) + 1*u(v(fine29)-{vddd/2}) + 1*u(v(fine30)-{vddd/2})

.control
tran 10n 95u
meas tran t_release when v(rst_n)=0.6 rise=1
meas tran t_done when v(done)=0.6 rise=1
let done_cycles = ceil((t_done - t_release) / 1u)
meas tran trim_found find v(trim_value) at=85u
meas tran row_cal find v(row_value) at=60u
meas tran col_cal find v(col_value) at=60u
meas tran fine_cal find v(fine_count) at=60u
meas tran row_255 find v(row_value) at=90u
meas tran col_255 find v(col_value) at=90u
meas tran fine_255 find v(fine_count) at=90u
meas tran row_overlap find v(row_value) at=92u
meas tran col_overlap find v(col_value) at=92u
meas tran fine_overlap find v(fine_count) at=92u
meas tran row_256 find v(row_value) at=94u
meas tran col_256 find v(col_value) at=94u
meas tran fine_256 find v(fine_count) at=94u
meas tran done_end find v(done) at=94u
meas tran cal_sat_end find v(cal_sat) at=94u
let done_level = done_end gt 0.6
let cal_sat_level = cal_sat_end gt 0.6
echo "done_cycles = $&done_cycles"
echo "done = $&done_level"
echo "cal_sat = $&cal_sat_level"
echo "trim = $&trim_found"
echo "cal_row = $&row_cal"
echo "cal_col = $&col_cal"
echo "cal_fine = $&fine_cal"
echo "code255_row = $&row_255"
echo "code255_col = $&col_255"
echo "code255_fine = $&fine_255"
echo "overlap_row = $&row_overlap"
echo "overlap_col = $&col_overlap"
echo "overlap_fine = $&fine_overlap"
echo "code256_row = $&row_256"
echo "code256_col = $&col_256"
echo "code256_fine = $&fine_256"
.endc

.end
