detector response, det_p stepped across the trip of the trimmed code by one and four dac steps
vdd vdd 0 {vdd}

* coil, tank, rectifier and clamp with no carrier, as the threshold bench has them
rcoil 0 coil 17.0
lcoil coil rf 4u
ccoil 0 rf 1p
xtank rf 0 tank
xrect rf det_p pb boost vdd 0 rectifier
vboost boost 0 0
xclamp det_p 0 clamp

* code from the control script, each bit through the source resistance of a cell output
vcode code 0 dc 0
bc0 c0 0 v = {vdd}*floor(v(code)/1 + 0.01 - 2*floor(v(code)/2 + 0.005))
bc1 c1 0 v = {vdd}*floor(v(code)/2 + 0.01 - 2*floor(v(code)/4 + 0.005))
bc2 c2 0 v = {vdd}*floor(v(code)/4 + 0.01 - 2*floor(v(code)/8 + 0.005))
bc3 c3 0 v = {vdd}*floor(v(code)/8 + 0.01 - 2*floor(v(code)/16 + 0.005))
bc4 c4 0 v = {vdd}*floor(v(code)/16 + 0.01 - 2*floor(v(code)/32 + 0.005))
rc0 c0 code0 1k
rc1 c1 code1 1k
rc2 c2 code2 1k
rc3 c3 code3 1k
rc4 c4 code4 1k

* probe into det_p with 100 ns edges: the control script sets the level it leaves, the level it goes
* to and the start of the edge in us
vfrom from 0 dc 0
vto to 0 dc 0
vstart start 0 dc 1e6
bprobe probe 0 v = v(from) + (v(to) - v(from))*max(0, min(1, (time - v(start)*1e-6)/100n))
rprobe probe det_p 10k

* the core with the delay line on det. The decoder is left off, because with its cells on det
* the transient operating point stopped with timestep too small on the extracted core.
vrelease release 0 dc 0
rrelease release dec_rst_n 1k
rreset rst_n vdd 1k
xcore det_p code4 code3 code2 code1 code0 dec_rst_n rst_n det dly gap pb ready vdd 0 core

.option reltol=1e-4 chgtol=1e-16 method=gear
.tran 10n 2000u 0 100n
.save v(det) v(det_p) v(xcore.det_n) v(vdd)
.control
* The operating point is a 200 us transient at full supply from an empty circuit, because Newton,
* gmin and source stepping find none on the extracted core.
optran 0 0 0 100n 200u 0
let hold = 8u
let now = 0
stop when time = 10u
run
let now = 10u
let half = v(vdd)[length(time)-1]/2

* search with det_p at rest and the dac's off groups held, as in calibration, each code held
* until det_n has settled
let result = 0
let bit = 16
while bit ge 1
  let setting = result + bit
  alter vcode dc = $&setting
  let now = now + hold
  stop when time = $&now
  resume
  if time[length(time)-1] lt now - 1n
    echo "the run stopped at the search"
    quit 1
  end
  let level = v(det)[length(time)-1]
  if level gt half
    let result = setting
  end
  let bit = bit/2
end
let final = result + 5
if final gt 31
  echo "the search ended at a range end"
  quit 1
end
if result lt 1
  echo "the search ended at a range end"
  quit 1
end
echo "result = $&result"
echo "final_code = $&final"

* decoder released, as after the trim
let supply = 2*half
alter vrelease dc = $&supply

* the mean step around the trim, from det_n settled at the result and at the final code
alter vcode dc = $&result
let now = now + hold
stop when time = $&now
resume
let low_n = v(xcore.det_n)[length(time)-1]
alter vcode dc = $&final
let now = now + hold
stop when time = $&now
resume
if time[length(time)-1] lt now - 1n
  echo "the run stopped at the final code"
  quit 1
end
let high_n = v(xcore.det_n)[length(time)-1]
let step = (high_n - low_n)/5
let step_mv = step*1e3
echo "step_mv = $&step_mv"
if step lt 0.5m
  echo "no dac step at the final code"
  quit 1
end

* static trip at the final code, by bisection on the probe's level, each held 5 us, from below
* for the rising trip and from above for the falling one. The trip is read on det_p itself,
* because after a high level the ladder's capacitors hold det_p above the probe for a while.
let trips = vector(2)
let trips_p = vector(2)
let direction = 0
while direction lt 2
  let below = 0
  let above = 16*step
  let below_p = 0
  let above_p = 16*step
  let count = 0
  while count lt 6
    let level = (below + above)/2
    let start_level = 0
    if direction eq 1
      let start_level = 16*step
    end
    alter vfrom dc = $&start_level
    alter vto dc = $&start_level
    let now = now + 2u
    stop when time = $&now
    resume
    let edge_us = now*1e6 + 0.1
    alter vto dc = $&level
    alter vstart dc = $&edge_us
    let now = now + 5u
    stop when time = $&now
    resume
    if time[length(time)-1] lt now - 1n
      echo "the run stopped in the trip search"
      quit 1
    end
    let reading = v(det)[length(time)-1]
    let reading_p = v(det_p)[length(time)-1]
    if reading gt half
      let above = level
      let above_p = reading_p
    else
      let below = level
      let below_p = reading_p
    end
    let count = count + 1
  end
  let trips[direction] = (below + above)/2
  let trips_p[direction] = (below_p + above_p)/2
  let direction = direction + 1
end
let rising_mv = trips_p[0]*1e3
let falling_mv = trips_p[1]*1e3
echo "trip_rising_mv = $&rising_mv"
echo "trip_falling_mv = $&falling_mv"

* steps across the trip, held 5 us each way, each delay taken from the middle of the edge
let overdrive = vector(2)
let overdrive[0] = 4
let overdrive[1] = 1
let delays = vector(4)
let index = 0
while index lt 2
  let n = overdrive[index]
  let low = trips[1] - n*step
  let high = trips[0] + n*step
  alter vfrom dc = $&low
  alter vto dc = $&low
  let now = now + 5u
  stop when time = $&now
  resume
  let edge = now + 0.1u
  let edge_us = edge*1e6
  alter vto dc = $&high
  alter vstart dc = $&edge_us
  let now = now + 5u
  stop when time = $&now
  resume
  let det_rise_at = -1
  let after_edge = edge + 50n
  meas tran det_rise_at when v(det)=$&half rise=1 from=$&after_edge
  if det_rise_at lt 0
    echo "det did not rise at $&n steps"
    quit 1
  end
  let delays[2*index] = det_rise_at - after_edge
  alter vfrom dc = $&high
  let edge = now + 0.1u
  let edge_us = edge*1e6
  alter vto dc = $&low
  alter vstart dc = $&edge_us
  let now = now + 5u
  stop when time = $&now
  resume
  if time[length(time)-1] lt now - 1n
    echo "the run stopped in the steps"
    quit 1
  end
  let det_fall_at = -1
  let after_edge = edge + 50n
  meas tran det_fall_at when v(det)=$&half fall=1 from=$&after_edge
  if det_fall_at lt 0
    echo "det did not fall at $&n steps"
    quit 1
  end
  let delays[2*index+1] = det_fall_at - after_edge
  let index = index + 1
end
let rise4_us = delays[0]*1e6
let fall4_us = delays[1]*1e6
let rise1_us = delays[2]*1e6
let fall1_us = delays[3]*1e6
echo "rise4_us = $&rise4_us"
echo "fall4_us = $&fall4_us"
echo "rise1_us = $&rise1_us"
echo "fall1_us = $&fall1_us"
.endc
.end
