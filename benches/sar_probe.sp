sar probe, one calibration against a det pulse train

vdd vdd 0 {vdd}

* The gate netlist stopped with a timestep too small near clock edges unless
* the clock came from a kit buffer and the sparse solver replaced KLU.
.option sparse

* clock and reset through a source resistance
vclk clk_source 0 pulse(0 {vdd} 0.5u 5n 5n 0.495u 1u)
rclk clk_source clk_pad 1k
xclk clk clk_pad vdd 0 sg13g2_buf_2
xwclk clk 0 cparasitic c=20f
vrst rst_source 0 pwl(0 0 1u 0 1.1u {vdd})
rrst rst_source rst_n 1k

* det is high at the samples of bits 3 and 1 and of the lower re-test, so the search ends at code 10
vdet det_source 0 pulse(0 {vdd} 28.5u 20n 20n 4u 8u)
rdet det_source det 10k

.include build/sar/sar.sp
xsar clk rst_n det vdd code4 code3 code2 code1 code0 dec_rst_n cal_done cal_fail boost vdd 0 sar

* next stages
xl4 load4 code4 vdd 0 sg13g2_inv_1
xl3 load3 code3 vdd 0 sg13g2_inv_1
xl2 load2 code2 vdd 0 sg13g2_inv_1
xl1 load1 code1 vdd 0 sg13g2_inv_1
xl0 load0 code0 vdd 0 sg13g2_inv_1
xlr loadr dec_rst_n vdd 0 sg13g2_inv_1
xld loadd cal_done vdd 0 sg13g2_inv_1
xlf loadf cal_fail vdd 0 sg13g2_inv_1
xlb loadb boost vdd 0 sg13g2_inv_1

.control
save vdd code4 code3 code2 code1 code0 dec_rst_n cal_done cal_fail
tran 100n 60u
meas tran supply find v(vdd) at=59u
meas tran done_at when v(cal_done)=0.6 rise=1
meas tran armed_at when v(dec_rst_n)=0.6 rise=1
meas tran level4 find v(code4) at=59u
meas tran level3 find v(code3) at=59u
meas tran level2 find v(code2) at=59u
meas tran level1 find v(code1) at=59u
meas tran level0 find v(code0) at=59u
meas tran level_fail find v(cal_fail) at=59u
let half = supply / 2
let code = 16*(level4 gt half) + 8*(level3 gt half) + 4*(level2 gt half) + 2*(level1 gt half) + (level0 gt half)
let done_us = done_at * 1e6
let arm_to_done_us = (done_at - armed_at) * 1e6
let fail = level_fail gt half
echo "done_us = $&done_us"
echo "arm_to_done_us = $&arm_to_done_us"
echo "code = $&code"
echo "cal_fail = $&fail"
.endc
.end
