.subckt clamp det_p vss
* thick oxide holds det_p under 1 V at ss_cold and leaks picoamperes at rest at ff_hot
xd det_p det_p vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends clamp
