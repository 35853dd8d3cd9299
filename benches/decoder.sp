decoder behind the core's detector and delay line: packet 10010100 with ID pins 0100,
* clear, then 10010010 and 10010001 7 us apart, whose joined bits would match

vsupply vdd 0 pwl(0 0 10u {vdd})

* det_p stepped by 0.1 V through a source resistance like the bleed resistor, bursts of 1 us for 0
* and 4 us for 1 with 1 us gaps, from 55 us as in the delay-line bench, after the bias has settled
.param start=53u
vsource source 0 pwl(0 0 {start+2.000u} 0 {start+2.005u} 0.1 {start+6.000u} 0.1 {start+6.005u} 0
+ {start+7.000u} 0 {start+7.005u} 0.1 {start+8.000u} 0.1 {start+8.005u} 0 {start+9.000u} 0
+ {start+9.005u} 0.1 {start+10.000u} 0.1 {start+10.005u} 0 {start+11.000u} 0 {start+11.005u} 0.1
+ {start+15.000u} 0.1 {start+15.005u} 0 {start+16.000u} 0 {start+16.005u} 0.1
+ {start+17.000u} 0.1 {start+17.005u} 0 {start+18.000u} 0 {start+18.005u} 0.1
+ {start+22.000u} 0.1 {start+22.005u} 0 {start+23.000u} 0 {start+23.005u} 0.1
+ {start+24.000u} 0.1 {start+24.005u} 0 {start+25.000u} 0 {start+25.005u} 0.1
+ {start+26.000u} 0.1 {start+26.005u} 0 {start+33.000u} 0 {start+33.005u} 0.1
+ {start+37.000u} 0.1 {start+37.005u} 0 {start+38.000u} 0 {start+38.005u} 0.1
+ {start+39.000u} 0.1 {start+39.005u} 0 {start+40.000u} 0 {start+40.005u} 0.1
+ {start+41.000u} 0.1 {start+41.005u} 0 {start+42.000u} 0 {start+42.005u} 0.1
+ {start+46.000u} 0.1 {start+46.005u} 0 {start+47.000u} 0 {start+47.005u} 0.1
+ {start+48.000u} 0.1 {start+48.005u} 0 {start+49.000u} 0 {start+49.005u} 0.1
+ {start+50.000u} 0.1 {start+50.005u} 0 {start+51.000u} 0 {start+51.005u} 0.1
+ {start+55.000u} 0.1 {start+55.005u} 0 {start+56.000u} 0 {start+56.005u} 0.1
+ {start+57.000u} 0.1 {start+57.005u} 0 {start+64.000u} 0 {start+64.005u} 0.1
+ {start+68.000u} 0.1 {start+68.005u} 0 {start+69.000u} 0 {start+69.005u} 0.1
+ {start+70.000u} 0.1 {start+70.005u} 0 {start+71.000u} 0 {start+71.005u} 0.1
+ {start+72.000u} 0.1 {start+72.005u} 0 {start+73.000u} 0 {start+73.005u} 0.1
+ {start+77.000u} 0.1 {start+77.005u} 0 {start+78.000u} 0 {start+78.005u} 0.1
+ {start+79.000u} 0.1 {start+79.005u} 0 {start+80.000u} 0 {start+80.005u} 0.1
+ {start+81.000u} 0.1 {start+81.005u} 0 {start+82.000u} 0 {start+82.005u} 0.1
+ {start+83.000u} 0.1 {start+83.005u} 0 {start+84.000u} 0 {start+84.005u} 0.1
+ {start+88.000u} 0.1 {start+88.005u} 0)
rsource source det_p 600k

* code 18, as in the delay-line bench
rc4 code4 vdd 1k
rc3 code3 0 1k
rc2 code2 0 1k
rc1 code1 vdd 1k
rc0 code0 0 1k

* the host's reset released 1 us after the supply ramp, and the dac's off groups held until the
* decoder is released, as the sar does
vcore_reset core_reset 0 pwl(0 0 11u 0 11.01u {vdd})
rcore_reset core_reset rst_n 1k
xcore det_p code4 code3 code2 code1 code0 dec_rst_n rst_n det dly gap pb ready vdd 0 core

* host pins through 1 kohm
rid3 id3 0 1k
xpin_id3 id3 0 cparasitic c=10f
rid2 id2 vdd 1k
xpin_id2 id2 0 cparasitic c=10f
rid1 id1 0 1k
xpin_id1 id1 0 cparasitic c=10f
rid0 id0 0 1k
xpin_id0 id0 0 cparasitic c=10f
vreset reset_source 0 pwl(0 0 {start+1u} 0 {start+1.01u} {vdd})
rreset reset_source reset_in 1k
xpin_reset reset_in 0 cparasitic c=10f
xreset dec_rst_n reset_in vdd 0 sg13g2_buf_1
vclear clear_source 0 pwl(0 0 {start+29.000u} 0 {start+29.010u} {vdd} {start+30.000u} {vdd} {start+30.010u} 0)
rclear clear_source clear_in 1k
xpin_clear clear_in 0 cparasitic c=10f
xclear clear clear_in vdd 0 sg13g2_buf_1

xdecoder det dly gap id3 id2 id1 id0 clear dec_rst_n wake vdd 0 decoder

* Gear steps with a charge tolerance under a flip-flop's stored charge: trapezoidal steps
* flipped the wake flip-flop with no clock edge in this bench.
.option reltol=1e-4 chgtol=1e-16 method=gear
.csparam start={start}
.control
save vdd det dly gap wake xdecoder.bit7 xdecoder.bit6 xdecoder.bit5 xdecoder.bit4
save xdecoder.bit3 xdecoder.bit2 xdecoder.bit1 xdecoder.bit0

* The step limit is 20 ns, as in the delay-line bench, where 50 ns stopped with timestep too small
* at ss_cold as det first rose.
let finish = start + 75u
tran 2n $&finish 0 20n
let reached = time[length(time)-1]
if reached lt finish - 1n
  let reached_us = reached*1e6
  echo "the transient stopped at $&reached_us us"
  quit 1
end
let supply = -1
meas tran supply find v(vdd) at=$&start
let half = supply/2
let match_at = start + 28.5u
let cleared_at = start + 30.5u
let level_match = -1e3
let level_cleared = -1e3
let peak_joined = -1e3
meas tran level_match find v(wake) at=$&match_at
meas tran level_cleared find v(wake) at=$&cleared_at
meas tran peak_joined max v(wake) from=$&cleared_at to=$&finish
if supply lt 0 or level_match lt -1 or level_cleared lt -1 or peak_joined lt -1
  echo "wake not read"
  quit 1
end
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
let later = time[1,points-1] gt start
let first = (time[1,points-1] lt match_at) and later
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
  meas tran shift_time when v(det)=$&half fall=$shift from=$&start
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
  meas tran level find v(xdecoder.bit{$bit}) at=$&match_at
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
