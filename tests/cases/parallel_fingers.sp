* a small extraction, written for the tests of daywur.parallel
.subckt pair a b g vdd vss
X0 a g vss vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u
X1 a g vss vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u
X2 a g vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=95f ps=0.88u w=0.5u l=0.13u
X3 vss g a vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u
X4 b g vdd vdd sg13_lv_pmos w=1u l=4u
+ ad=0.34p as=0.34p pd=2.68u ps=2.68u m=2
X5 b g vdd vdd sg13_lv_pmos ad=0.34p as=0.34p pd=2.68u ps=2.68u w=1u l=4u
X6 a vss cap_cmim l=2.6u w=2.6u
C0 a vss 1.5f
R0 b vdd 10
.ends pair
