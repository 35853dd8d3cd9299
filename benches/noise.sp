detector plus rectifier noise at the trip of the calibrated code, referred to the detector input
vdd vdd 0 {vdd}

* coil with no carrier
lcoil 0 coil 4u
rcoil coil rf 17.0
xtank rf 0 tank
xrect rf rect_out pb 0 vdd 0 rectifier
xclamp rect_out 0 clamp

* offset from the rectifier's output to the trip, and the reference of the input-referred noise
vin det_p rect_out dc 0 ac 1

* code from the control script, each bit through the source resistance of a cell output
vcode code 0 dc 12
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

* The decoder is left off: with its cells on det the transient operating point stopped with
* timestep too small on the extracted core. Its gates load det, dly and gap only.
* decoder released, as at rest after calibration
rrelease dec_rst_n vdd 1k
rreset rst_n vdd 1k
xcore det_p code4 code3 code2 code1 code0 dec_rst_n rst_n det dly gap pb ready vdd 0 core

* KLU gives wrong noise, so the sparse solver is named
.option sparse

* Held trials, stopped long before the end. Steps are at most 100 ns, because with 1 us the run
* stopped at a code change with timestep too small at the coil (ff_hot, 0.3 pF on det_n).
.tran 20n 5m 0 100n
.control
* The operating point is a 200 us transient at full supply from an empty circuit, because Newton,
* gmin and source stepping find none on the extracted core at ss_cold and ff_hot. The default
* 10 us left vref unsettled, and 100 us still moved the noise at ss_cold by 0.6%. Every later
* analysis repeats such a transient, also after an alter, because ngspice does not start from the
* last solution.
optran 0 0 0 100n 200u 0

* Every trial holds its code or offset until det_n has moved less than 20 uV and out less than
* 2 mV over 5 us. A code change kicks pb, and det_n then takes tens of microseconds to settle.
let chunk = 5u
let chunks_max = 20
let offset_top = 40m
let bracket_width = 0.25m
let window = 60m
let slope_step = 20u
let dc_tolerance = 30m
let bisections_max = 24
let dc_steps_max = 16
let target = 0.47
let gain_min = 100

* States: 1 is the sar's search, 2 and 3 check det high at its result and low one code above,
* 4 holds the trimmed code at rest, 5 the largest offset, and 6 bisects the offset. The
* transient starts at code 12, whose operating point solves at every corner.
let state = 1
let bit = 16
let result = 0
let code = 16
let offset = 0
let low = 0
let high = offset_top
let bisections = 0
let start = 0
let finish = chunk
save v(vdd) v(det) v(xcore.det_n) v(xcore.xdet_out)
stop when time = $&finish
run
while state lt 7
  alter vcode dc = $&code
  alter vin dc = $&offset
  let last = length(time) - 1
  let half = v(vdd)[last]/2
  let moved = 1
  let chunks = 0
  let det_rises = 0
  let unsettled = 0
  let det_was = v(det)[last] gt half
  while moved
    let level_n = v(xcore.det_n)[last]
    let level_out = v(xcore.xdet_out)[last]
    let finish = finish + chunk
    stop when time = $&finish
    resume
    let last = length(time) - 1
    let stopped = time[last]
    if stopped lt finish - 1n
      echo "the transient stopped at $&stopped s"
      quit 1
    end
    let moved_n = abs(v(xcore.det_n)[last] - level_n)
    let moved_out = abs(v(xcore.xdet_out)[last] - level_out)
    let moved = (moved_n gt 20u) or (moved_out gt 2m)
    let det_now = v(det)[last] gt half
    let det_rises = det_rises + (det_now and not det_was)
    let det_was = det_now
    let chunks = chunks + 1
    if chunks ge chunks_max
      if state eq 6
        let unsettled = 1
        let moved = 0
      else
        echo "code $&code, offset $&offset: det_n or out did not settle"
        quit 1
      end
    end
  end
  let det_high = v(det)[last] gt half
  let out = v(xcore.xdet_out)[last]
  let held_us = chunks*chunk*1e6
  echo "trial state $&state code $&code offset $&offset: det $&det_high out $&out after $&held_us us"

  if state eq 1
    if det_high
      let result = code
    end
    let bit = bit/2
    if bit lt 1
      let state = 2
      let code = result
      if result eq 0
        echo "det is low at code 0, so the search has no result"
        quit 1
      end
    else
      let code = result + bit
    end
  else
    if state eq 2
      if not det_high
        echo "det is low at the search's result $&result"
        quit 1
      end
      let state = 3
      let code = result + 1
    else
      if state eq 3
        if det_high
          echo "det is high one code above the search's result $&result"
          quit 1
        end
        let state = 4
        let code = result + 5
        if code gt 31
          echo "the trim puts the code above 31"
          quit 1
        end
      else
        if state eq 4
          if out gt target
            echo "out is above $&target V at the calibrated code with det_p at rest"
            quit 1
          end
          let state = 5
          let offset = high
        else
          if state eq 5
            if out lt target
              echo "out stays below $&target V at the largest offset"
              quit 1
            end
            let state = 6
            let offset = (low + high)/2
          else
            if unsettled
              echo "offset $&offset did not settle, det rose $&det_rises times"
            end
            let start = offset
            if (det_rises eq 0) and (not unsettled) and (abs(out - target) lt window)
              let state = 7
            else
              if (out gt target) or (det_rises gt 0)
                let high = offset
              else
                let low = offset
              end
              let offset = (low + high)/2
              let start = offset
              let bisections = bisections + 1
              if high - low lt bracket_width
                let state = 7
              end
            end
            if bisections ge bisections_max
              echo "the bisection did not narrow the offset to $&bracket_width V"
              quit 1
            end
          end
        end
      end
    end
  end
end

* The noise is taken just below the trip, with out at 0.47 V, det low and the stage linear. That
* level lies under det's switching point at every corner and above 0.45 V, below which the
* cascodes leave saturation at ss_cold. With det high the core moves pb and det_n by millivolts,
* and at tt, code 14, det chattered at the trip with a period near 20 us, so an operating point at
* mid-rail is a snapshot of that. Runs near the trip also stop: the transient at the coil at
* ss_cold, and the operating point at ff_hot with out near 0.54 V. The transient therefore bisects
* only until a settled trial has out within the window of the target, and op goes on from there
* with a small step for the slope and then secant steps. A failed op leaves no out, which is
* checked, since a new plot is made either way.

* From here the operating point is a 600 us transient. After 200 us out still read 0.385 V at
* 12.50 mV and 0.355 V at 12.52 mV (ss_cold, code 13), against 0.471 and 0.477 V after 600 us.
set half = "$&half"
set low = "$&low"
set high = "$&high"
set start = "$&start"
set search_code = "$&result"
set code = "$&code"
delete all
save all
optran 0 0 0 100n 600u 0
setplot const
let half = $half
let low = $low
let high = $high
let vdd_now = 2*half
let offset = $start
let ops = 0
let dc_steps = 0
let found = 0
let have_linear = 0
let have_slope = 0
let slope = 0
let linear_offset = 0
let linear_out = 0
while found eq 0
  alter vin dc = $&offset
  let ops = ops + 1
  op
  let out_now = v(xcore.xdet_out)
  let det_now = v(det)
  set out_text = "$&out_now"
  set det_text = "$&det_now"
  set check_text = "x$out_text"
  setplot const
  strcmp other $check_text x
  if $other eq 0
    echo "no operating point at offset $&offset"
    quit 1
  end
  let out = $out_text
  let det_level = $det_text
  echo "dc trial offset $&offset: out $&out det $&det_level"

  let det_low = det_level lt 0.1*vdd_now
  let linear = det_low and (out gt 0.1*vdd_now) and (out lt half)
  let next = offset
  if linear and have_linear
    let slope = (out - linear_out)/(offset - linear_offset)
    let have_slope = 1
  end
  if det_low and (abs(out - target) lt dc_tolerance)
    let found = 1
  else
    if (out gt target) or (not det_low)
      let high = offset
    else
      let low = offset
    end
    let next = (low + high)/2
    if linear and (not have_slope)
      let next = offset - slope_step
      if out lt target
        let next = offset + slope_step
      end
    end
    if linear and have_slope
      if slope gt 0
        let next = offset - (out - target)/slope
      end
    end
    if (next le low) or (next ge high)
      let next = (low + high)/2
    end
  end
  if linear
    let linear_offset = offset
    let linear_out = out
    let have_linear = 1
  end
  let offset = next
  let dc_steps = dc_steps + 1
  if (found eq 0) and (dc_steps ge dc_steps_max)
    echo "op did not bring out within $&dc_tolerance V of $&target V"
    quit 1
  end
end

* a slope needs a second point in the linear region
if have_slope eq 0
  let probe = offset - 5u
  alter vin dc = $&probe
  let ops = ops + 1
  op
  let out_now = v(xcore.xdet_out)
  set out_text = "$&out_now"
  set check_text = "x$out_text"
  setplot const
  strcmp other $check_text x
  if $other eq 0
    echo "no operating point at offset $&probe"
    quit 1
  end
  let probe_out = $out_text
  let slope = (probe_out - out)/(probe - offset)
  alter vin dc = $&offset
end
set offset_v = "$&offset"
set out_v = "$&out"
set dc_gain = "$&slope"
set ops = "$&ops"

* noise at out, then at the preamp's outputs as before. Each run leaves its integrated plot
* current, with the spectrum's plot just before it.
noise v(xcore.xdet_out) vin dec 20 1k 10meg
strcmp other $curplot const
if $other eq 0
  echo "the noise at out did not run"
  quit 1
end
let total = onoise_total
set out_total = "$&total"
setplot previous
let spectrum_gain = onoise_spectrum[0]/inoise_spectrum[0]
set out_gain = "$&spectrum_gain"
setplot const
noise v(xcore.xdet_a, xcore.xdet_b) vin dec 20 1k 10meg
strcmp other $curplot const
if $other eq 0
  echo "the noise at the preamp's outputs did not run"
  quit 1
end
let total = onoise_total
set preamp_total = "$&total"
setplot previous
let spectrum_gain = onoise_spectrum[0]/inoise_spectrum[0]
set preamp_gain = "$&spectrum_gain"
setplot const

* The gain at 1 kHz must agree with the slope at dc and reach gain_min. At ss_cold with out at
* 0.36 V the cascodes were out of saturation and the gain was 35.
let gain = $out_gain
let dc_gain = $dc_gain
let gain_ratio = gain/dc_gain
echo "gain = $&gain"
echo "dc_gain = $&dc_gain"
if (gain_ratio lt 0.5) or (gain_ratio gt 2)
  echo "the gain at 1 kHz does not match the slope at dc"
  quit 1
end
if gain lt gain_min
  echo "the gain of $&gain is too low for the stage to be linear"
  quit 1
end
let input_uv = $out_total/gain*1e6
let output_uv = $out_total*1e6
let preamp_gain = $preamp_gain
let preamp_uv = $preamp_total/preamp_gain*1e6
let offset_mv = $offset_v*1e3
echo "input_uv = $&input_uv"
echo "output_uv = $&output_uv"
echo "preamp_uv = $&preamp_uv"
echo "preamp_gain = $&preamp_gain"
echo "search_code = $search_code"
echo "code = $code"
echo "offset_mv = $&offset_mv"
echo "out_v = $out_v"
echo "operating_points = $ops"
.endc
.end
