rectifier from a supply ramp, pattern 4 1 4 1 4 us at 20 mV induced
.param reset_us={10*1.08/vdd + 1}
.param settle_end={(ceil(reset_us - 0.5) + 23.5)*1u}

vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xbias vdd 0 pb nb ready bias

* boost as the sar drives it, falling on the clock edge of the first search trial
vsettle settle 0 dc 0 pwl(0 0 10u {vdd} {settle_end} {vdd} {settle_end+2n} 0)
xbuffer boost settle vdd 0 sg13g2_buf_1

* coil and induced carrier
venvelope envelope 0 dc 0 pwl(0 0 59.975u 0 60.025u 1 63.975u 1 64.025u 0 64.975u 0 65.025u 1
+ 65.975u 1 66.025u 0 66.975u 0 67.025u 1 70.975u 1 71.025u 0 71.975u 0 72.025u 1 72.975u 1
+ 73.025u 0 73.975u 0 74.025u 1 77.975u 1 78.025u 0)
binduced induced 0 v=v(envelope)*20m*sin(2*pi*13.56meg*time)
lcoil induced coil 4u
rcoil coil rf 17

xtank rf 0 tank
* own supply and pb feeds, for the rectifier's idle current and its leak from pb
vfeed vdd rect_vdd dc 0
vpb pb rect_pb dc 0
xrect rf det_p rect_pb boost rect_vdd 0 rectifier
xclamp det_p 0 clamp

* detector and dac, the code found by a dc trip search and applied as the sar does at trim
* vlift is in series with the detector input for that search only
* These are the schematic blocks, not the extracted core: on the extracted core Newton, gmin and
* source stepping find no operating point for the search, and a transient operating point from
* an empty circuit left the bias in its zero-current state.
vlift sense det_p dc 0
xdetector sense det_n pb det vdd 0 detector
xdac code4 code3 code2 code1 code0 pb det_n vdd 0 dac
vtrim trim 0 dc 1 pwl(0 0 56u 0 56.01u 1)
vbit4 bit4 0 dc 0
vbit3 bit3 0 dc 0
vbit2 bit2 0 dc 0
vbit1 bit1 0 dc 0
vbit0 bit0 0 dc 0
bcode4 drive4 0 v=v(trim)*v(bit4)
bcode3 drive3 0 v=v(trim)*v(bit3)
bcode2 drive2 0 v=v(trim)*v(bit2)
bcode1 drive1 0 v=v(trim)*v(bit1)
bcode0 drive0 0 v=v(trim)*v(bit0)
rcode4 drive4 code4 1k
rcode3 drive3 code3 1k
rcode2 drive2 code2 1k
rcode1 drive1 code1 1k
rcode0 drive0 code0 1k
xload det_b det vdd 0 sg13g2_inv_1

* one-period average of det_p
gintegral 0 integral det_p 0 1
cintegral integral 0 1u
tdelay integral 0 delayed 0 z0=1k td=73.746n
rdelay delayed 0 1k

.control
save v(vdd) v(pb) v(det_p) v(det) v(rf) v(integral) v(delayed) v(boost) v(det_n) i(vfeed) i(vpb)
save v(xrect.bias) v(xrect.upper) v(xrect.g2) v(xrect.g3) v(xrect.g4) v(xrect.g5) v(xrect.g6)

* final state of the compensation, boost low and no carrier
op
let source_op = v(vdd) - v(pb)
if source_op lt 0.1
  echo "operating point found the bias off"
  quit 1
end
let value = v(xrect.bias)
set final_bias = "$&value"
let value = v(xrect.upper)
set final_upper = "$&value"
let value = v(vdd)
set supply = "$&value"
let half = $supply/2
set half = "$&half"
let value = i(vfeed)*1e9
set idle_na = "$&value"
let value = abs(i(vpb))*1e12
set pb_leak_pa = "$&value"

* trip search at rest with det_p at 0 V on the bleed, largest code with det high plus five
set result = 0
foreach weight 16 8 4 2 1
  let code = $result + $weight
  let value = $supply*(floor(code/16) - 2*floor(code/32))
  alter vbit4 dc = $&value
  let value = $supply*(floor(code/8) - 2*floor(code/16))
  alter vbit3 dc = $&value
  let value = $supply*(floor(code/4) - 2*floor(code/8))
  alter vbit2 dc = $&value
  let value = $supply*(floor(code/2) - 2*floor(code/4))
  alter vbit1 dc = $&value
  let value = $supply*(code - 2*floor(code/2))
  alter vbit0 dc = $&value
  set candidate = "$&code"
  op
  let high = v(det) gt $half
  if high
    set result = $candidate
  end
end
if $result eq 0
  echo "trim search ended at code 0"
  quit 1
end
let code = $result + 5
set trim_code = "$&code"
if code gt 31
  echo "trim search ended at the top of the range"
  quit 1
end
let value = $supply*(floor(code/16) - 2*floor(code/32))
alter vbit4 dc = $&value
let value = $supply*(floor(code/8) - 2*floor(code/16))
alter vbit3 dc = $&value
let value = $supply*(floor(code/4) - 2*floor(code/8))
alter vbit2 dc = $&value
let value = $supply*(floor(code/2) - 2*floor(code/4))
alter vbit1 dc = $&value
let value = $supply*(code - 2*floor(code/2))
alter vbit0 dc = $&value

* threshold above rest at the trimmed code
* a failed meas keeps the value it had, so every result starts from this marker
set none = 1e30
dc vlift 0 40m 0.1m
let lift_trip = $none
let reference = $none
meas dc lift_trip when v(det)=$half rise=1
meas dc reference find v(det_n) at=0
foreach measure lift_trip reference
  if $measure eq $none
    echo "no value for $measure"
    quit 1
  end
end
let step = reference/$trim_code
set threshold = "$&lift_trip"
set step_mv = "$&step"

tran 1n 80u 0 2n
let period = 1/13.56meg
let average = (v(integral) - v(delayed))*1e-6/period

* compensation error at the end of settling, after the ties open, and when the carrier starts
let boost_fall = $none
let bias_fall = $none
let upper_fall = $none
let boost_supply = $none
let rest = $none
let rf_top = $none
meas tran boost_fall when v(boost)=$half fall=1
meas tran boost_supply avg i(vfeed) from=20u to=30u
meas tran rest avg v(det_p) from=57u to=59.9u
meas tran rf_top max v(rf) from=63u to=63.975u
let settled = boost_fall - 20n
let held = boost_fall + 1u
meas tran bias_fall find v(xrect.bias) at=$&settled
meas tran upper_fall find v(xrect.upper) at=$&settled
foreach measure boost_fall bias_fall upper_fall boost_supply rest rf_top
  if $measure eq $none
    echo "no value for $measure"
    quit 1
  end
end
let replica_error_mv = (bias_fall - $final_bias)*1e3
let upper_error_mv = (upper_fall - $final_upper)*1e3
let boost_na = boost_supply*1e9
let worst = 0
foreach gate g2 g3 g4 g5 g6
  let level = $none
  meas tran level find v(xrect.$gate) at=$&held
  if level eq $none
    echo "no value for $gate"
    quit 1
  end
  let error = abs(level - $final_bias)
  if error gt worst
    let worst = error
  end
end
let gate_error_mv = worst*1e3
let worst = 0
foreach gate bias g2 g3 g4 g5 g6
  let level = $none
  meas tran level find v(xrect.$gate) at=59.9u
  if level eq $none
    echo "no value for $gate"
    quit 1
  end
  let error = abs(level - $final_bias)
  if error gt worst
    let worst = error
  end
end
let carrier_error_mv = worst*1e3
let boost_fall_us = boost_fall*1e6

* steady level and ripple at the end of each 4 us burst, over seven carrier periods
let window = 7*period
let steady = 1
let ripple = 0
foreach finish 63.975u 70.975u 77.975u
  let start = $finish - window
  let level = $none
  let top = $none
  let bottom = $none
  meas tran level avg v(det_p) from=$&start to=$finish
  meas tran top max v(det_p) from=$&start to=$finish
  meas tran bottom min v(det_p) from=$&start to=$finish
  foreach measure level top bottom
    if $measure eq $none
      echo "no value for $measure"
      quit 1
    end
  end
  if (level - rest) lt steady
    let steady = level - rest
  end
  if (top - bottom) gt ripple
    let ripple = top - bottom
  end
end
let x_ratio = $threshold/steady
let det_p_mv = steady*1e3
let det_p_ripple_mv = ripple*1e3
let rf_peak_mv = rf_top*1e3

* rectifier edges on the first burst, at the envelope midpoints, on the average
let level = rest + $threshold
let rising = $none
let falling = $none
meas tran rising when average=$&level rise=1 from=60u
meas tran falling when average=$&level fall=1 from=61u

* output time constant on the tail of the last burst, from 30 % of the swing to 1/e of that
let high = rest + 0.3*steady
let low = rest + 0.3*steady*exp(-1)
let tail_start = $none
let tail_end = $none
meas tran tail_start when average=$&high fall=1 from=78u
meas tran tail_end when average=$&low fall=1 from=78u
foreach measure rising falling tail_start tail_end
  if $measure eq $none
    echo "no value for $measure"
    quit 1
  end
end
let rise_us = (rising - period/2 - 60u)*1e6
let fall_us = (falling - period/2 - 64u)*1e6
let fall_tau_us = (tail_end - tail_start)*1e6

* det width of each burst and its low time in each gap
let width = vector(5)
let low = vector(4)
let index = 0
let previous = 0
foreach start 59.9u 64.9u 66.9u 71.9u 73.9u
  let up = $none
  let down = $none
  meas tran up when v(det)=$half rise=1 from=$start
  meas tran down when v(det)=$half fall=1 from=$&up
  foreach measure up down
    if $measure eq $none
      echo "no det edge after $start"
      quit 1
    end
  end
  let width[index] = (down - up)*1e6
  if index gt 0
    let low[index - 1] = (up - previous)*1e6
  end
  let previous = down
  let index = index + 1
end

let trim_code = $trim_code
let step_mv = $step_mv*1e3
let threshold_mv = $threshold*1e3
let idle_na = $idle_na
let pb_leak_pa = $pb_leak_pa
echo "trim_code = $&trim_code"
echo "step_mv = $&step_mv"
echo "threshold_mv = $&threshold_mv"
echo "idle_na = $&idle_na"
echo "boost_na = $&boost_na"
echo "pb_leak_pa = $&pb_leak_pa"
echo "boost_fall_us = $&boost_fall_us"
echo "replica_error_mv = $&replica_error_mv"
echo "gate_error_mv = $&gate_error_mv"
echo "upper_error_mv = $&upper_error_mv"
echo "carrier_error_mv = $&carrier_error_mv"
echo "x_ratio = $&x_ratio"
echo "rise_us = $&rise_us"
echo "fall_us = $&fall_us"
echo "fall_tau_us = $&fall_tau_us"
echo "det_p_mv = $&det_p_mv"
echo "det_p_ripple_mv = $&det_p_ripple_mv"
echo "rf_peak_mv = $&rf_peak_mv"
let value = width[0]
echo "width_b1_us = $&value"
let value = width[1]
echo "width_b2_us = $&value"
let value = width[2]
echo "width_b3_us = $&value"
let value = width[3]
echo "width_b4_us = $&value"
let value = width[4]
echo "width_b5_us = $&value"
let value = low[0]
echo "low_g1_us = $&value"
let value = low[1]
echo "low_g2_us = $&value"
let value = low[2]
echo "low_g3_us = $&value"
let value = low[3]
echo "low_g4_us = $&value"
.endc
.end
