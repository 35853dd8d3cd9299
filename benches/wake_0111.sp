wake_0111: header 1001 and ID 0111 at 20 mV peak induced, ID pins 0110
.param peak=20m matching=0 packet_start=112u
.param b7=1 b6=0 b5=0 b4=1 b3=0 b2=1 b1=1 b0=1
.include benches/packet_body.sp
.end
