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
xcore det_p code4 code3 code2 code1 code0 det dly gap pb ready vdd 0 core

* KLU gives wrong noise, so the sparse solver is named
.option sparse

* Held trials, stopped long before the end. Steps are at most 100 ns, because with 1 us the run
* stopped at a code change with timestep too small at the coil (ff_hot, 0.3 pF on det_n).
.tran 20n 5m 0 100n
.control
* The operating point is a 200 us transient at full supply from an empty circuit, because Newton,
* gmin and source stepping find none on the extracted core at ss_cold and ff_hot. The default
* 10 us left vref unsettled, and 100 us still moved the noise at ss_cold by 0.6%. Every later
* analysis repeats it, also after an alter, because ngspice does not start from the last solution.
optran 0 0 0 100n 200u 0

* Every trial holds its code or offset until det_n has moved less than 20 uV and out less than
* 2 mV over 5 us. A code change kicks pb, and det_n then takes tens of microseconds to settle.
let chunk = 5u
let chunks_max = 20
let offset_top = 40m
let tolerance = 20m
let dc_tolerance = 30m
let bisections_max = 24

* States: 1 is the sar's search, 2 and 3 check det high at its result and low one code above,
* 4 holds the trimmed code at rest, 5 the largest offset, and 6 bisects the offset. The transient
* starts at code 12, whose operating point solves at every corner.
let state = 1
let bit = 16
let result = 0
let code = 16
let offset = 0
let low = 0
let high = offset_top
let bisections = 0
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
    let chunks = chunks + 1
    if chunks ge chunks_max
      echo "code $&code, offset $&offset: det_n or out did not settle"
      quit 1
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
          if out gt half
            echo "out is above mid-rail at the calibrated code with det_p at rest"
            quit 1
          end
          let state = 5
          let offset = high
        else
          if state eq 5
            if out lt half
              echo "out stays below mid-rail at the largest offset"
              quit 1
            end
            let state = 6
            let offset = (low + high)/2
          else
            if abs(out - half) lt tolerance
              let state = 7
            else
              if out gt half
                let high = offset
              else
                let low = offset
              end
              let offset = (low + high)/2
              let bisections = bisections + 1
              if bisections ge bisections_max
                echo "the bisection did not bring out within $&tolerance V of mid-rail"
                quit 1
              end
            end
          end
        end
      end
    end
  end
end

* the trial's figures leave with the transient's plot
set half = "$&half"
set dc_tolerance = "$&dc_tolerance"
set trip_out = "$&out"
set search_code = "$&result"
set code = "$&code"
set offset_mv = "$&offset"
delete all
save all

* operating point at the trip, checked at dc
op
strcmp other $curplot op1
if $other ne 0
  echo "no operating point at the trip"
  quit 1
end
let dc_error = abs(v(xcore.xdet_out) - $half)
if dc_error gt $dc_tolerance
  echo "out is not within $dc_tolerance V of mid-rail at dc"
  quit 1
end
let out_v = v(xcore.xdet_out)

* noise at out, then at the preamp's outputs as before
noise v(xcore.xdet_out) vin dec 20 1k 10meg
strcmp other $curplot noise2
if $other ne 0
  echo "the noise at out did not run"
  quit 1
end
noise v(xcore.xdet_a, xcore.xdet_b) vin dec 20 1k 10meg
strcmp other $curplot noise4
if $other ne 0
  echo "the noise at the preamp's outputs did not run"
  quit 1
end

let gain = noise1.onoise_spectrum[0]/noise1.inoise_spectrum[0]
let input_uv = noise2.onoise_total/gain*1e6
let output_uv = noise2.onoise_total*1e6
let preamp_gain = noise3.onoise_spectrum[0]/noise3.inoise_spectrum[0]
let preamp_uv = noise4.onoise_total/preamp_gain*1e6
let offset_mv = $offset_mv*1e3
let out_v = op1.out_v
echo "input_uv = $&input_uv"
echo "output_uv = $&output_uv"
echo "gain = $&gain"
echo "preamp_uv = $&preamp_uv"
echo "preamp_gain = $&preamp_gain"
echo "search_code = $search_code"
echo "code = $code"
echo "offset_mv = $&offset_mv"
echo "out_v = $&out_v"
echo "trial_out_v = $trip_out"
.endc
.end
