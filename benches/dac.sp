threshold dac, det_n at every code with the detector attached, and its settling in the search
vdd vdd 0 {vdd}
* the core with det_p at ground, out of reset; det_n is the core's node between the dac and the detector
rreset rst_n vdd 1k
xcore 0 code4 code3 code2 code1 code0 dec_rst_n rst_n det dly gap pb ready vdd 0 core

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

* dec_rst_n low, as in the sar's search, until the control script releases the dumps
vgate gate 0 dc 0
brelease release 0 v = {vdd}*v(gate)
rrelease release dec_rst_n 1k

.tran 10n 1040u 0 100n
.save v(xcore.det_n)
.control
* The operating point is a 200 us transient at full supply from an empty circuit, because Newton,
* gmin and source stepping find none on the extracted core. The default 10 us left vref
* unsettled, and 200 us gave the steps of 500 us within 2 uV at tt.
optran 0 0 0 100n 200u 0

* count, each code held 20 us and read settled. On the extracted core a code change that turns
* low bits off and a higher bit on kicks pb, and det_n then settles over more than 10 us at ff_hot.
let level = vector(32)
let code = 0
let finish = 20u
stop when time = $&finish
run
while code lt 32
  let before = finish - 100n
  meas tran settled find v(xcore.det_n) at=$&before
  let level[code] = settled
  let code = code + 1
  if code lt 32
    alter vcode dc = $&code
    let finish = finish + 20u
    stop when time = $&finish
    resume
  end
end

* every step, the smallest and the largest
let step = vector(31)
let code = 0
while code lt 31
  let step[code] = level[code+1] - level[code]
  let code = code + 1
end
let step_min_mv = vecmin(step)*1e3
let step_max_mv = vecmax(step)*1e3
let full_scale_mv = level[31]*1e3
let step_mean = level[31]/31 - level[0]/31
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "full_scale_mv = $&full_scale_mv"

* searches as the sar makes them, 4 us a trial, det_n read where the sar samples det, 3.5 us
* into the trial: a search to 10 with its re-test and trim, one to 15, and one that runs down
* to 0, retries and runs up to 31
compose trials values 0 16 8 12 10 11 9 12 15 16 8 12 14 15 14 17 20 16 8 4 2 1 0 3 16 24 28 30 31 30 31 0
alter vcode dc = 0
let finish = finish + 20u
stop when time = $&finish
resume
let worst = 0
let index = 1
while index lt length(trials)
  let code = trials[index]
  let jump = trials[index-1]
  alter vcode dc = $&code
  let finish = finish + 4u
  stop when time = $&finish
  resume
  let sample = finish - 0.5u
  meas tran sampled find v(xcore.det_n) at=$&sample
  let error = abs(sampled - level[code])/step_mean
  echo "settling from $&jump to $&code: $&error of a step"
  if error gt worst
    let worst = error
  end
  let index = index + 1
end
let settle_steps = worst
echo "settle_steps = $&settle_steps"

* release of the dumps one clock after the trim, at the final codes of the three corners. det_n's
* level 40 us after the release is the reference, because the off switches then leak from drains at
* vdd. A packet can start 3 us after the release.
let peak = 0
let late = 0
let settle = 0
foreach final 14 15 19
  alter vcode dc = $final
  let finish = finish + 20u
  stop when time = $&finish
  resume
  let released = finish
  alter vgate dc = 1
  let finish = finish + 40u
  stop when time = $&finish
  resume
  let before = finish - 100n
  let reference = -1
  meas tran reference find v(xcore.det_n) at=$&before
  if reference lt 0
    echo "release at $final not measured"
    quit 1
  end
  let packet = released + 3u
  meas tran highest max v(xcore.det_n) from=$&released to=$&finish
  meas tran lowest min v(xcore.det_n) from=$&released to=$&finish
  meas tran highest_late max v(xcore.det_n) from=$&packet to=$&finish
  meas tran lowest_late min v(xcore.det_n) from=$&packet to=$&finish
  let excursion = max(highest - reference, reference - lowest)/step_mean
  let excursion_late = max(highest_late - reference, reference - lowest_late)/step_mean
  let outside = (time ge released)*(abs(v(xcore.det_n) - reference) gt 0.25*step_mean)
  let last = vecmax(outside*vector(length(time)))
  let back_us = (time[$&last] - released)*1e6
  let shift = (reference - level[$final])/step_mean
  echo "release at $final: $&excursion steps at most, $&excursion_late from 3 us on, within a quarter step after $&back_us us, level moved $&shift steps"
  if excursion gt peak
    let peak = excursion
  end
  if excursion_late gt late
    let late = excursion_late
  end
  if back_us gt settle
    let settle = back_us
  end
  alter vgate dc = 0
  let finish = finish + 20u
  stop when time = $&finish
  resume
end
let release_steps = peak
let release_late_steps = late
let release_settle_us = settle
echo "release_steps = $&release_steps"
echo "release_late_steps = $&release_late_steps"
echo "release_settle_us = $&release_settle_us"
.endc
.end
