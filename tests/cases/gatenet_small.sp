.subckt pair clk rst_n data1 data0 q1 q0 vdd vss
x1 n8 data0 data1 vdd vss sg13g2_nand2_1
x2 q0 clk n8 rst_n vdd vss sg13g2_dfrbpq_1
x3 q1 nc1 clk q0 rst_n vdd vss sg13g2_dfrbp_1

* estimated wire loads, 2 fF a net
xwire0 clk vss cparasitic c=2f
xwire1 data0 vss cparasitic c=2f
xwire2 data1 vss cparasitic c=2f
xwire3 n8 vss cparasitic c=2f
xwire4 q0 vss cparasitic c=2f
xwire5 q1 vss cparasitic c=2f
xwire6 rst_n vss cparasitic c=2f
.ends
