* bias, detector, threshold dac and delay line, drawn together as one core
.subckt core det_p code4 code3 code2 code1 code0 det dly gap pb vdd vss
xbias vdd vss pb nb bias
xdet det_p det_n pb det vdd vss detector
xdac code4 code3 code2 code1 code0 pb nb det_n vdd vss dac
xdly det pb dly gap vdd vss delay_line
xw1 pb vss cparasitic c=20f

* pb to nb
* A kick on pb now moves nb with it, so the K stack pulls against the kick at once instead of
* after the nb branch. The bias loop's own positive feedback had slowed pb's recovery to several
* us. The bottom plate is on pb, so its parasitic stays off nb.
xcpn nb pb cap_cmim w=18.2u l=18.2u $ 0.5 pF
.ends core
