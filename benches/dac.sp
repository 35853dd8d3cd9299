threshold dac, det_n at every code with the detector attached
vdd vdd 0 {vdd}
* the core with det_p at ground; det_n is the core's node between the dac and the detector
xcore 0 c4 c3 c2 c1 c0 det dly gap pb vdd 0 core

* binary count, one code every 20 us, through the source resistance of a cell output.
* Each level is read once settled: on the extracted core a code change that turns low bits off
* and a higher bit on kicks pb, and det_n then settles over more than 10 us (at ff_hot the step
* from code 14 to 15 read 1.89 mV at 4.9 us, 1.92 mV at 9.9 us and 2.3 mV at 19.9 us). The SAR's
* 4 us trials see the unsettled level, which the threshold rows carry.
vc0 s0 0 pulse(0 {vdd} 20u 1n 1n {20u-1n} 40u)
vc1 s1 0 pulse(0 {vdd} 40u 1n 1n {40u-1n} 80u)
vc2 s2 0 pulse(0 {vdd} 80u 1n 1n {80u-1n} 160u)
vc3 s3 0 pulse(0 {vdd} 160u 1n 1n {160u-1n} 320u)
vc4 s4 0 pulse(0 {vdd} 320u 1n 1n {320u-1n} 640u)
rc0 s0 c0 1k
rc1 s1 c1 1k
rc2 s2 c2 1k
rc3 s3 c3 1k
rc4 s4 c4 1k

.tran 10n 640u
.save v(xcore.det_n)
.control
* The operating point is a 200 us transient at full supply from an empty circuit, because Newton,
* gmin and source stepping find none on the extracted core. The default 10 us left vref
* unsettled, and 200 us gave the steps of 500 us within 2 uV at tt.
optran 0 0 0 100n 200u 0
run
let level = vector(32)
let code = 0
while code lt 32
  let t = code*20u + 19.9u
  meas tran settled find v(xcore.det_n) at=$&t
  let level[code] = settled
  let code = code + 1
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
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "full_scale_mv = $&full_scale_mv"
.endc
.end
