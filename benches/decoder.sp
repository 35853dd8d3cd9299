decoder shift register and wake match behind the delay line

vdd vdd 0 {vdd}
xbias vdd 0 pb nb bias

* det from a cell inverter, bursts of 1 us for 0 and 4 us for 1 with 1 us gaps
* packets start at 6, 43, 83, 123, 157 and 191 us, 10 us apart
vsource source 0 pwl(0.000u {vdd} 6.000u {vdd} 6.005u 0 10.000u 0 10.005u {vdd} 11.000u {vdd}
+ 11.005u 0 12.000u 0 12.005u {vdd} 13.000u {vdd} 13.005u 0 14.000u 0 14.005u {vdd} 15.000u {vdd}
+ 15.005u 0 19.000u 0 19.005u {vdd} 20.000u {vdd} 20.005u 0 21.000u 0 21.005u {vdd} 22.000u {vdd}
+ 22.005u 0 26.000u 0 26.005u {vdd} 27.000u {vdd} 27.005u 0 31.000u 0 31.005u {vdd} 32.000u {vdd}
+ 32.005u 0 33.000u 0 33.005u {vdd} 43.000u {vdd} 43.005u 0 47.000u 0 47.005u {vdd} 48.000u {vdd}
+ 48.005u 0 49.000u 0 49.005u {vdd} 50.000u {vdd} 50.005u 0 51.000u 0 51.005u {vdd} 52.000u {vdd}
+ 52.005u 0 56.000u 0 56.005u {vdd} 57.000u {vdd} 57.005u 0 58.000u 0 58.005u {vdd} 59.000u {vdd}
+ 59.005u 0 63.000u 0 63.005u {vdd} 64.000u {vdd} 64.005u 0 68.000u 0 68.005u {vdd} 69.000u {vdd}
+ 69.005u 0 73.000u 0 73.005u {vdd} 83.000u {vdd} 83.005u 0 87.000u 0 87.005u {vdd} 88.000u {vdd}
+ 88.005u 0 89.000u 0 89.005u {vdd} 90.000u {vdd} 90.005u 0 91.000u 0 91.005u {vdd} 92.000u {vdd}
+ 92.005u 0 96.000u 0 96.005u {vdd} 97.000u {vdd} 97.005u 0 101.000u 0 101.005u {vdd} 102.000u {vdd}
+ 102.005u 0 106.000u 0 106.005u {vdd} 107.000u {vdd} 107.005u 0 111.000u 0 111.005u {vdd} 112.000u
+ {vdd} 112.005u 0 113.000u 0 113.005u {vdd} 123.000u {vdd} 123.005u 0 127.000u 0 127.005u {vdd}
+ 128.000u {vdd} 128.005u 0 129.000u 0 129.005u {vdd} 130.000u {vdd} 130.005u 0 131.000u 0 131.005u
+ {vdd} 132.000u {vdd} 132.005u 0 136.000u 0 136.005u {vdd} 137.000u {vdd} 137.005u 0 138.000u 0
+ 138.005u {vdd} 139.000u {vdd} 139.005u 0 143.000u 0 143.005u {vdd} 144.000u {vdd} 144.005u 0
+ 145.000u 0 145.005u {vdd} 146.000u {vdd} 146.005u 0 147.000u 0 147.005u {vdd} 157.000u {vdd}
+ 157.005u 0 161.000u 0 161.005u {vdd} 162.000u {vdd} 162.005u 0 163.000u 0 163.005u {vdd} 164.000u
+ {vdd} 164.005u 0 165.000u 0 165.005u {vdd} 166.000u {vdd} 166.005u 0 170.000u 0 170.005u {vdd}
+ 171.000u {vdd} 171.005u 0 172.000u 0 172.005u {vdd} 173.000u {vdd} 173.005u 0 174.000u 0 174.005u
+ {vdd} 175.000u {vdd} 175.005u 0 179.000u 0 179.005u {vdd} 180.000u {vdd} 180.005u 0 181.000u 0
+ 181.005u {vdd} 191.000u {vdd} 191.005u 0 195.000u 0 195.005u {vdd} 196.000u {vdd} 196.005u 0
+ 197.000u 0 197.005u {vdd} 198.000u {vdd} 198.005u 0 199.000u 0 199.005u {vdd} 200.000u {vdd}
+ 200.005u 0 204.000u 0 204.005u {vdd} 205.000u {vdd} 205.005u 0 206.000u 0 206.005u {vdd} 207.000u
+ {vdd} 207.005u 0 208.000u 0 208.005u {vdd} 209.000u {vdd} 209.005u 0 210.000u 0 210.005u {vdd}
+ 211.000u {vdd} 211.005u 0 215.000u 0 215.005u {vdd})
rsource source det_in 1k
xdriver det det_in vdd 0 sg13g2_inv_1

* host pins through 1 kohm, id pins 0110 and then 0100 from 150 us
vid3 id3 0 0
vid2 id2_source 0 {vdd}
vid1 id1_source 0 pwl(0 {vdd} 150u {vdd} 150.01u 0)
vid0 id0 0 0
rid2 id2_source id2 1k
rid1 id1_source id1 1k
vreset reset_source 0 pwl(0 0 2u 0 2.01u {vdd})
rreset reset_source reset_in 1k
xreset dec_rst_n reset_in vdd 0 sg13g2_buf_1
vclear clear_source 0 pwl(0 0 36u 0 36.01u {vdd} 37u {vdd} 37.01u 0)
rclear clear_source clear_in 1k
xclear clear clear_in vdd 0 sg13g2_buf_1

xline det pb dly gap vdd 0 delay_line
xdecoder det dly gap id3 id2 id1 id0 clear dec_rst_n wake vdd 0 decoder

.control
save vdd det dly gap wake
tran 20n 219u 0 1n
meas tran supply find v(vdd) at=100n
let half = supply/2

* wake after each packet
meas tran level_0110 find v(wake) at=35u
meas tran level_cleared find v(wake) at=38u
meas tran level_0111 find v(wake) at=75u
meas tran level_1110 find v(wake) at=115u
meas tran level_0100 find v(wake) at=149u
meas tran level_back_to_back find v(wake) at=217u

* peaks over the mismatching runs
meas tran peak_0111 max v(wake) from=38u to=80u
meas tran peak_1110 max v(wake) from=80u to=120u
meas tran peak_0100 max v(wake) from=120u to=152u
meas tran peak_back_to_back max v(wake) from=155u to=219u

let wake_0110 = level_0110 gt half
let wake_after_clear = level_cleared gt half
let wake_0111 = level_0111 gt half
let wake_1110 = level_1110 gt half
let wake_0100 = level_0100 gt half
let wake_back_to_back = level_back_to_back gt half
let peak_0111_v = peak_0111
let peak_1110_v = peak_1110
let peak_0100_v = peak_0100
let peak_back_to_back_v = peak_back_to_back
echo "wake_0110 = $&wake_0110"
echo "wake_after_clear = $&wake_after_clear"
echo "wake_0111 = $&wake_0111"
echo "wake_1110 = $&wake_1110"
echo "wake_0100 = $&wake_0100"
echo "wake_back_to_back = $&wake_back_to_back"
echo "peak_0111_v = $&peak_0111_v"
echo "peak_1110_v = $&peak_1110_v"
echo "peak_0100_v = $&peak_0100_v"
echo "peak_back_to_back_v = $&peak_back_to_back_v"
.endc
.end
