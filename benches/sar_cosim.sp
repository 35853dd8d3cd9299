* sar through d_cosim, the RTL run by Icarus inside ngspice

.subckt sar clk rst_n det ready code4 code3 code2 code1 code0 dec_rst_n cal_done cal_fail boost vdd vss

* inputs sliced at mid-rail
* One threshold, not a band, so that a det sitting mid-rail never reaches the
* RTL as an unknown.
.model sar_slicer adc_bridge in_low={vdd/2} in_high={vdd/2}
ain [%vd(clk vss) %vd(rst_n vss) %vd(det vss) %vd(ready vss)] [clk_d rst_n_d det_d ready_d] sar_slicer

* build/sar/sar.vvp is compiled by make from rtl/sar.sv
* The output delay stays at its 1 ns default. At 1 ps ngspice stepped back
* behind Icarus after code changes and voided the run (time reversal).
.model sar_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/sar.vvp"]
artl [clk_d rst_n_d det_d ready_d] [code4_d code3_d code2_d code1_d code0_d dec_rst_n_d cal_done_d cal_fail_d boost_d] sar_rtl

* outputs with real edges into kit buffers
.model sar_driver dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
aout [code4_d code3_d code2_d code1_d code0_d dec_rst_n_d cal_done_d cal_fail_d boost_d]
+ [code4_a code3_a code2_a code1_a code0_a dec_rst_n_a cal_done_a cal_fail_a boost_a] sar_driver
xcode4 code4 code4_a vdd vss sg13g2_buf_1
xcode3 code3 code3_a vdd vss sg13g2_buf_1
xcode2 code2 code2_a vdd vss sg13g2_buf_1
xcode1 code1 code1_a vdd vss sg13g2_buf_1
xcode0 code0 code0_a vdd vss sg13g2_buf_1
xdec_rst_n dec_rst_n dec_rst_n_a vdd vss sg13g2_buf_1
xcal_done cal_done cal_done_a vdd vss sg13g2_buf_1
xcal_fail cal_fail cal_fail_a vdd vss sg13g2_buf_1
xboost boost boost_a vdd vss sg13g2_buf_1

.ends
