* bias, detector, threshold dac and delay line, drawn together as one core
.subckt core det_p code4 code3 code2 code1 code0 dec_rst_n rst_n det dly gap pb ready vdd vss
xbias vdd vss pb nb ready bias
xdet det_p det_n pb det vdd vss detector
xdac code4 code3 code2 code1 code0 dec_rst_n rst_n pb det_n vdd vss dac
xdly det pb dly gap vdd vss delay_line
xw1 pb vss cparasitic c=20f
.ends core
