wake_early_0110: the matching packet 2 us after cal_done, set from outside as early_start
.param peak=20m matching=1 packet_start={early_start}
.param b7=1 b6=0 b5=0 b4=1 b3=0 b2=1 b1=1 b0=0
.include benches/packet_body.sp
.end
