* receiver from the supply ramp, calibrated, then one packet
* The deck that includes this sets peak, the packet bits b7 (received first) to b0, and matching
* (1 when the packet carries the ID on the pins, which are 0110).

* supply ramp of 10 us, rst_n 1 us after the supply crosses 1.08 V
vsupply vdd 0 pwl(0 0 10u {vdd})
vreset reset 0 pwl(0 0 {10u*1.08/vdd+1u} 0 {10u*1.08/vdd+1.002u} {vdd})
rreset reset rst_n 1k
xpin_reset rst_n 0 cparasitic c=10f

* host clock, gated by cal_done, stopped by the control script once cal_done is high, as the host
* may, and at the latest 1 us before the packet
vclock clock_b 0 pulse({vdd} 0 0.5u 2n 2n 498n 1u {floor(s7*1e6+0.5)-1})
xhost clk clock_b cal_done vdd 0 sg13g2_nor2_1

* id pins 0110 and clear
rid3 id3 0 1k
xpin_id3 id3 0 cparasitic c=10f
rid2 id2 vdd 1k
xpin_id2 id2 0 cparasitic c=10f
rid1 id1 vdd 1k
xpin_id1 id1 0 cparasitic c=10f
rid0 id0 0 1k
xpin_id0 id0 0 cparasitic c=10f
rclear clear 0 1k
xpin_clear clear 0 cparasitic c=10f

* bursts of 4 us for a one and 1 us for a zero, 1 us apart, from packet_start. The packet decks
* start at 112 us: the specification allows calibration to end 100 us after the supply crosses
* 1.08 V, 110 us at the lowest supply, which a repeated search can reach.
.param l7={1u+3u*b7} l6={1u+3u*b6} l5={1u+3u*b5} l4={1u+3u*b4}
.param l3={1u+3u*b3} l2={1u+3u*b2} l1={1u+3u*b1} l0={1u+3u*b0}
.param s7={packet_start} s6={s7+l7+1u} s5={s6+l6+1u} s4={s5+l5+1u}
.param s3={s4+l4+1u} s2={s3+l3+1u} s1={s2+l2+1u} s0={s1+l1+1u}
.param stop={s0+l0+2u} edge=25n
.csparam b7={b7} b6={b6} b5={b5} b4={b4} b3={b3} b2={b2} b1={b1} b0={b0}
.csparam s7={s7} s6={s6} s5={s5} s4={s4} s3={s3} s2={s2} s1={s1} s0={s0}
.csparam l7={l7} l6={l6} l5={l5} l4={l4} l3={l3} l2={l2} l1={l1} l0={l0}
.csparam stop={stop} matching={matching}

* induced voltage, 13.56 MHz on-off keyed, 50 ns envelope edges
venvelope envelope 0 pwl(0 0
+ {s7-edge} 0 {s7+edge} 1 {s7+l7-edge} 1 {s7+l7+edge} 0
+ {s6-edge} 0 {s6+edge} 1 {s6+l6-edge} 1 {s6+l6+edge} 0
+ {s5-edge} 0 {s5+edge} 1 {s5+l5-edge} 1 {s5+l5+edge} 0
+ {s4-edge} 0 {s4+edge} 1 {s4+l4-edge} 1 {s4+l4+edge} 0
+ {s3-edge} 0 {s3+edge} 1 {s3+l3-edge} 1 {s3+l3+edge} 0
+ {s2-edge} 0 {s2+edge} 1 {s2+l2-edge} 1 {s2+l2+edge} 0
+ {s1-edge} 0 {s1+edge} 1 {s1+l1-edge} 1 {s1+l1+edge} 0
+ {s0-edge} 0 {s0+edge} 1 {s0+l0-edge} 1 {s0+l0+edge} 0)
binduced induced 0 v = {peak}*v(envelope)*sin(2*pi*13.56meg*time)

* receive coil, 4 uH with q of 20
lcoil induced coil 4u
rcoil coil rf 17.0

xrx rf clk rst_n id3 id2 id1 id0 clear wake cal_done cal_fail vdd 0 daywur
.include circuits/daywur.sp
.include benches/sar_cosim.sp

* Gear steps with a charge tolerance under a flip-flop's stored charge. Trapezoidal steps, also
* damped with xmu 0.4, let register bits change with their clock low at ff_hot.
.option reltol=1e-4 chgtol=1e-16 method=gear
.tran 20n {stop} 0 100n
.save v(wake) v(cal_done) v(cal_fail) v(xrx.det) v(xrx.dly) v(xrx.det_p) v(rf) v(vdd)
.save v(xrx.code4) v(xrx.code3) v(xrx.code2) v(xrx.code1) v(xrx.code0)
.save v(xrx.xdec.bit7) v(xrx.xdec.bit6) v(xrx.xdec.bit5) v(xrx.xdec.bit4)
.save v(xrx.xdec.bit3) v(xrx.xdec.bit2) v(xrx.xdec.bit1) v(xrx.xdec.bit0)
.control
* The decoder is held in reset and the SAR runs in Icarus until the trim (61.5 us at the earliest,
* ff_hot), so the search needs no charge tolerance under a flip-flop's stored charge. The search
* runs at reltol 1e-5, because at 1e-4 tt mismatch sample 2 stopped with timestep too small at
* 45.2 us, with no node named, and at 3e-5 the ff_hot packets stopped the same way at 57.75 us.
* Every run and resume is checked against the time it should have reached, and the deck quits on
* a shortfall. A transient that stopped with timestep too small and then went on to resume with
* d_cosim attached hung until the bench's time limit.
option chgtol=1e-14 reltol=1e-5
stop when time = 61u
run
let reached = time[length(time)-1]
if reached lt 61u - 1n
  let reached_us = reached*1e6
  echo "the transient stopped at $&reached_us us, short of 61 us"
  quit 1
end
option reltol=1e-4 chgtol=1e-16

* The host stops its clock once cal_done is high: the source is held high from there on. Left
* running to the packet, its edges took about 110 steps a microsecond from cal_done to the packet.
stop when v(cal_done) > 0.9
resume
let reached = time[length(time)-1]
let cal_done_now = v(cal_done)[length(time)-1]
if reached lt stop - 1n and cal_done_now le 0.9
  let reached_us = reached*1e6
  echo "the transient stopped at $&reached_us us, before cal_done rose"
  quit 1
end
delete all
let vdd_now = v(vdd)[length(v(vdd))-1]
alter @vclock[pulse] = [ $&vdd_now 0 0.5u 2n 2n 498n 1 ]
resume
let reached = time[length(time)-1]
if reached lt stop - 1n
  let reached_us = reached*1e6
  let stop_us = stop*1e6
  echo "the transient stopped at $&reached_us us, short of $&stop_us us"
  quit 1
end
let half = v(vdd)[length(v(vdd))-1]/2
let packet = s7 - 1u

* calibration
let done = -1
meas tran done when v(cal_done)=$&half rise=1
if done lt 0
  echo "cal_done never rose"
  quit 1
end
let cal_done_us = done*1e6
echo "cal_done_us = $&cal_done_us"
if done gt packet
  echo "calibration ended after the packet started"
  quit 1
end
let level = -1e3
meas tran level find v(cal_fail) at=$&packet
if level lt -1
  echo "cal_fail not read"
  quit 1
end
let cal_fail = level gt half
echo "cal_fail = $&cal_fail"
let code = 0
foreach bit 4 3 2 1 0
  let level = -1e3
  meas tran level find v(xrx.code{$bit}) at=$&packet
  if level lt -1
    echo "code bit $bit not read"
    quit 1
  end
  let code = code*2 + (level gt half)
end
echo "code = $&code"

* det falling edges over the packet, each one a shift
let det_level = v(xrx.det)
let points = length(det_level)
let high = det_level gt half
let before = high[0,points-2]
let after = high[1,points-1]
let later = time[1,points-1] gt packet
let falls = before and not after and later
let det_edges = mean(falls)*length(falls)
echo "det_edges = $&det_edges"

* register after each shift and at the end, bit7 holds the first bit received
let packet_bits = vector(8)
let packet_bits[7] = b7
let packet_bits[6] = b6
let packet_bits[5] = b5
let packet_bits[4] = b4
let packet_bits[3] = b3
let packet_bits[2] = b2
let packet_bits[1] = b1
let packet_bits[0] = b0
let register_errors = 0
foreach shift 1 2 3 4 5 6 7 8
  let shift_time = -1
  meas tran shift_time when v(xrx.det)=$&half fall=$shift from=$&packet
  if shift_time lt 0
    echo "no det falling edge $shift"
    quit 1
  end
  let read_at = shift_time + 0.2u
  foreach bit 7 6 5 4 3 2 1 0
    let level = -1e3
    meas tran level find v(xrx.xdec.bit{$bit}) at=$&read_at
    if level lt -1
      echo "register bit $bit not read after shift $shift"
      quit 1
    end
    let held = level gt half
    let held{$bit} = held
    let wanted = 0
    if $bit lt $shift
      let wanted = packet_bits[8 - $shift + $bit]
    end
    let register_errors = register_errors + abs(held - wanted)
  end
  echo "register_s{$shift} = $&held7$&held6$&held5$&held4$&held3$&held2$&held1$&held0"
end
let read_at = stop - 0.1u
foreach bit 7 6 5 4 3 2 1 0
  let level = -1e3
  meas tran level find v(xrx.xdec.bit{$bit}) at=$&read_at
  if level lt -1
    echo "register bit $bit not read at the end"
    quit 1
  end
  let held = level gt half
  let held{$bit} = held
  let register_errors = register_errors + abs(held - packet_bits[$bit])
end
echo "register = $&held7$&held6$&held5$&held4$&held3$&held2$&held1$&held0"
echo "register_errors = $&register_errors"

* per bit: width, delay, margin and low time in the gap, from det's first rise in each burst
let starts = vector(8)
let lengths = vector(8)
let ones = vector(8)
foreach bit 7 6 5 4 3 2 1 0
  let starts[7 - $bit] = s{$bit}
  let lengths[7 - $bit] = l{$bit}
  let ones[7 - $bit] = b{$bit}
end
let width = vector(8)
let delay = vector(8)
let up_times = vector(8)
let down_times = vector(8)
let delay_min_us = 1e3
let delay_max_us = -1e3
foreach index 0 1 2 3 4 5 6 7
  let from = starts[$index] - 0.5u
  let up = -1
  meas tran up when v(xrx.det)=$&half rise=1 from=$&from
  let down = -1
  meas tran down when v(xrx.det)=$&half fall=1 from=$&up
  if up lt 0 or down lt up
    echo "det pulse $index not found"
    quit 1
  end
  let up_times[$index] = up
  let down_times[$index] = down
  let width[$index] = (down - up)*1e6
  if ones[$index] gt 0
    let late = -1
    meas tran late when v(xrx.dly)=$&half rise=1 from=$&up
    if late lt up
      echo "dly never rose in burst $index"
      quit 1
    end
    let delay[$index] = (late - up)*1e6
    let value = delay[$index]
    if value lt delay_min_us
      let delay_min_us = value
    end
    if value gt delay_max_us
      let delay_max_us = value
    end
  end
end
let low = vector(7)
foreach index 1 2 3 4 5 6 7
  let low[$index - 1] = (up_times[$index] - down_times[$index - 1])*1e6
end
let margins = vector(8)
let excess = 0
foreach index 0 1 2 3 4 5 6 7
  if ones[$index] gt 0
    let margins[$index] = width[$index] - delay[$index]
  else
    let margins[$index] = delay_min_us - width[$index]
  end
  let excess = excess + width[$index] - lengths[$index]*1e6
end
let e_us = excess/8
let margin_us = vecmin(margins)
let gap_low_min_us = vecmin(low)
foreach index 0 1 2 3 4 5 6 7
  let value = width[$index]
  echo "width_b{$index}_us = $&value"
end
foreach index 0 1 2 3 4 5 6 7
  if ones[$index] gt 0
    let value = delay[$index]
    echo "delay_b{$index}_us = $&value"
  end
end
foreach index 0 1 2 3 4 5 6
  let value = low[$index]
  echo "low_g{$index}_us = $&value"
end
echo "delay_min_us = $&delay_min_us"
echo "delay_max_us = $&delay_max_us"
echo "margin_us = $&margin_us"
echo "gap_low_min_us = $&gap_low_min_us"
echo "e_us = $&e_us"

* wake over the whole packet, and once the packet has ended
let wake_peak = -1e3
meas tran wake_peak max v(wake) from=$&packet
let wake_end = -1e3
let read_at = stop - 0.1u
meas tran wake_end find v(wake) at=$&read_at
if wake_peak lt -1 or wake_end lt -1
  echo "wake not read"
  quit 1
end
let wake_final = wake_end gt half
if matching gt 0
  let wake = wake_final
else
  let wake = wake_peak gt half
end
echo "wake_final = $&wake_final"
echo "wake = $&wake"
.endc
