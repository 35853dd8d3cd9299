* daywur receiver, the coil connects between rf and vss; sar comes from the gate netlist or its rtl
.subckt daywur rf clk rst_n id3 id2 id1 id0 clear wake cal_done cal_fail vdd vss
xtank rf vss tank
xrect rf det_p pb boost vdd vss rectifier
xclamp det_p vss clamp
xcore det_p code4 code3 code2 code1 code0 dec_rst_n rst_n det dly gap pb ready vdd vss core
xdec det dly gap id3 id2 id1 id0 clear dec_rst_n wake vdd vss decoder
xsar clk rst_n det ready code4 code3 code2 code1 code0 dec_rst_n cal_done cal_fail boost vdd vss sar
.ends daywur
