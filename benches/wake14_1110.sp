wake14_1110: header 1001 and ID 1110 at 14 mV peak induced, ID pins 0110
.param peak=14m matching=0 packet_start=112u
.param b7=1 b6=0 b5=0 b4=1 b3=1 b2=1 b1=1 b0=0
.include benches/packet_body.sp
.end
