.subckt tank rf vss
* 34.4 pF for the 4 uH coil at 13.56 MHz, less the rectifier input and the clamp below
xc rf vss cap_cmim w=148u l=148u
* 3.1 kohm shunt, with the rectifier's own load, sets the loaded q to 6
xr rf vss vss rppd w=4u l=48u

* rf clamp
* thick-oxide diodes clamp near 1 V peak at 1 V induced, where rf would swing 6 V.
* thin-oxide stacks of the same strength leak microamperes at ff_hot and lower q at 20 mV.
xup rf rf vss vss sg13_hv_nmos w=150u l=0.45u as=51p ad=51p ps=301u pd=301u
xdown vss vss rf vss sg13_hv_nmos w=150u l=0.45u as=51p ad=51p ps=301u pd=301u
xw rf vss cparasitic c=20f
.ends tank
