decoder behind the delay line: packet 10010100 with ID pins 0100, clear,
* then 10010010 and 10010001 7 us apart, whose joined bits would match

vdd vdd 0 {vdd}
xbias vdd 0 pb nb ready bias

* det from a cell inverter, bursts of 1 us for 0 and 4 us for 1 with 1 us gaps
vsource source 0 pwl(0 {vdd} 2.000u {vdd} 2.005u 0 6.000u 0 6.005u {vdd} 7.000u {vdd} 7.005u 0
+ 8.000u 0 8.005u {vdd} 9.000u {vdd} 9.005u 0 10.000u 0 10.005u {vdd} 11.000u {vdd} 11.005u 0
+ 15.000u 0 15.005u {vdd} 16.000u {vdd} 16.005u 0 17.000u 0 17.005u {vdd} 18.000u {vdd}
+ 18.005u 0 22.000u 0 22.005u {vdd} 23.000u {vdd} 23.005u 0 24.000u 0 24.005u {vdd}
+ 25.000u {vdd} 25.005u 0 26.000u 0 26.005u {vdd} 33.000u {vdd} 33.005u 0 37.000u 0
+ 37.005u {vdd} 38.000u {vdd} 38.005u 0 39.000u 0 39.005u {vdd} 40.000u {vdd} 40.005u 0
+ 41.000u 0 41.005u {vdd} 42.000u {vdd} 42.005u 0 46.000u 0 46.005u {vdd} 47.000u {vdd}
+ 47.005u 0 48.000u 0 48.005u {vdd} 49.000u {vdd} 49.005u 0 50.000u 0 50.005u {vdd}
+ 51.000u {vdd} 51.005u 0 55.000u 0 55.005u {vdd} 56.000u {vdd} 56.005u 0 57.000u 0
+ 57.005u {vdd} 64.000u {vdd} 64.005u 0 68.000u 0 68.005u {vdd} 69.000u {vdd} 69.005u 0
+ 70.000u 0 70.005u {vdd} 71.000u {vdd} 71.005u 0 72.000u 0 72.005u {vdd} 73.000u {vdd}
+ 73.005u 0 77.000u 0 77.005u {vdd} 78.000u {vdd} 78.005u 0 79.000u 0 79.005u {vdd}
+ 80.000u {vdd} 80.005u 0 81.000u 0 81.005u {vdd} 82.000u {vdd} 82.005u 0 83.000u 0
+ 83.005u {vdd} 84.000u {vdd} 84.005u 0 88.000u 0 88.005u {vdd})
rsource source det_in 1k
xpin_source det_in 0 cparasitic c=10f
xdriver det det_in vdd 0 sg13g2_inv_1

* host pins through 1 kohm
rid3 id3 0 1k
xpin_id3 id3 0 cparasitic c=10f
rid2 id2 vdd 1k
xpin_id2 id2 0 cparasitic c=10f
rid1 id1 0 1k
xpin_id1 id1 0 cparasitic c=10f
rid0 id0 0 1k
xpin_id0 id0 0 cparasitic c=10f
vreset reset_source 0 pwl(0 0 1u 0 1.01u {vdd})
rreset reset_source reset_in 1k
xpin_reset reset_in 0 cparasitic c=10f
xreset dec_rst_n reset_in vdd 0 sg13g2_buf_1
vclear clear_source 0 pwl(0 0 29.000u 0 29.010u {vdd} 30.000u {vdd} 30.010u 0)
rclear clear_source clear_in 1k
xpin_clear clear_in 0 cparasitic c=10f
xclear clear clear_in vdd 0 sg13g2_buf_1

xline det pb dly gap vdd 0 delay_line
xdecoder det dly gap id3 id2 id1 id0 clear dec_rst_n wake vdd 0 decoder

* Gear steps with a charge tolerance under a flip-flop's stored charge: trapezoidal steps
* flipped the wake flip-flop with no clock edge in this bench.
.option reltol=1e-4 chgtol=1e-16 method=gear
.control
save vdd det dly gap wake xdecoder.bit7 xdecoder.bit6 xdecoder.bit5 xdecoder.bit4
save xdecoder.bit3 xdecoder.bit2 xdecoder.bit1 xdecoder.bit0
tran 20n 75.000u 0 100n
meas tran supply find v(vdd) at=100n
let half = supply/2
meas tran level_match find v(wake) at=28.500u
meas tran level_cleared find v(wake) at=30.500u
meas tran peak_joined max v(wake) from=30.500u to=75.000u
let wake_match = level_match gt half
let wake_after_clear = level_cleared gt half
let wake_joined = peak_joined gt half
let peak_joined_v = peak_joined
echo "wake_match = $&wake_match"
echo "wake_after_clear = $&wake_after_clear"
echo "wake_joined = $&wake_joined"
echo "peak_joined_v = $&peak_joined_v"

* first packet: det falling edges, and the register after each shift and before the clear
let det_level = v(det)
let points = length(det_level)
let high = det_level gt half
let before = high[0,points-2]
let after = high[1,points-1]
let first = time[1,points-1] lt 28.5u
let falls = before and not after and first
let det_edges = mean(falls)*length(falls)
echo "det_edges = $&det_edges"
let packet_bits = vector(8)
let packet_bits[7] = 1
let packet_bits[6] = 0
let packet_bits[5] = 0
let packet_bits[4] = 1
let packet_bits[3] = 0
let packet_bits[2] = 1
let packet_bits[1] = 0
let packet_bits[0] = 0
let register_errors = 0
foreach shift 1 2 3 4 5 6 7 8
  let shift_time = -1
  meas tran shift_time when v(det)=$&half fall=$shift
  if shift_time lt 0
    echo "no det falling edge $shift"
    quit 1
  end
  let read_at = shift_time + 0.2u
  foreach bit 7 6 5 4 3 2 1 0
    let level = -1e3
    meas tran level find v(xdecoder.bit{$bit}) at=$&read_at
    if level lt -1
      echo "register bit $bit not read after shift $shift"
      quit 1
    end
    let held = level gt half
    let wanted = 0
    if $bit lt $shift
      let wanted = packet_bits[8 - $shift + $bit]
    end
    let register_errors = register_errors + abs(held - wanted)
    let held{$bit} = held
  end
  echo "register_s{$shift} = $&held7$&held6$&held5$&held4$&held3$&held2$&held1$&held0"
end
foreach bit 7 6 5 4 3 2 1 0
  let level = -1e3
  meas tran level find v(xdecoder.bit{$bit}) at=28.5u
  if level lt -1
    echo "register bit $bit not read before the clear"
    quit 1
  end
  let held = level gt half
  let register_errors = register_errors + abs(held - packet_bits[$bit])
  let held{$bit} = held
end
echo "register = $&held7$&held6$&held5$&held4$&held3$&held2$&held1$&held0"
echo "register_errors = $&register_errors"
.endc
.end
