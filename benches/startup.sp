bias start-up from a supply ramp, reference current within 2 percent
.param ramp_us=10
.param stop={ramp_us*1u+60u}
vsupply supply 0 pwl(0 0 {ramp_us*1u} {vdd})
rsupply supply vdd 1
vstop stop 0 {stop}

* thermal voltage at the run's temperature, for the diode margin
bthermal thermal 0 v={8.617333e-5*(temper+273.15)}

* the core as loaded in the receiver, code 12, with the sar in reset
rc4 code4 0 1k
rc3 code3 vdd 1k
rc2 code2 vdd 1k
rc1 code1 0 1k
rc0 code0 0 1k
rrelease dec_rst_n 0 1k
rreset rst_n 0 1k
xcore 0 code4 code3 code2 code1 code0 dec_rst_n rst_n det dly gap pb ready vdd 0 core
xdec det dly gap 0 vdd vdd 0 0 0 wake vdd 0 decoder

* one unit mirrored out of pb into a load like the dac's
vsense vdd unit_source 0
xunit unit pb unit_source vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
rload unit 0 20k

* The step is held to 20 ns on the fast ramp, because gear stopped with timestep too small
* where det first rises at 0.95 V on that ramp. The 1 ms ramp is held to 200 ns, because at 1 us
* it stopped the same way near 0.5 V.
.tran 10n {stop} 0 {min(200n, ramp_us*2n)}
.save v(vdd) v(stop) v(thermal) i(vsense) v(xcore.nb) v(ready)
.control
run
let end = v(stop)[0]
let before = end - 1u
meas tran final find i(vsense) at=$&before
* the lowest supply corner is 1.08 V itself, so the crossing is taken a hair below it
meas tran cross when v(vdd)=1.0799 rise=1

* last exit from the 2% band, interpolated between its two timepoints so that the figure does not
* move with the step size
let excess = abs(i(vsense) - final) - 0.02*abs(final)
let last = vecmax((excess gt 0)*vector(length(time)))
let next = last + 1 - (last eq length(time) - 1)
let excess_last = excess[$&last]
let excess_next = excess[$&next]
let settled = time[$&last]
let bracketed = (excess_last gt 0)*(excess_next le 0)
if bracketed
  let settled = time[$&last] + (time[$&next] - time[$&last])*excess_last/(excess_last - excess_next)
end
let settle_us = (settled - cross)*1e6
let early = settle_us lt 0
if early
  let settle_us = 0
end
let unit_na = final*1e9
echo "settle_us = $&settle_us"
echo "unit_na = $&unit_na"

* unit current against its typical design value of 3.4 nA, so the ff_hot run gives the ratio to tt
let unit_ratio = unit_na/3.4
echo "unit_ratio = $&unit_ratio"

* settled state, taken at the end of the run
meas tran diode find v(xcore.nb) at=$&before
meas tran thermal_v find v(thermal) at=$&before
let diode_mv = diode*1e3
let diode_vt = diode/thermal_v
echo "diode_mv = $&diode_mv"
echo "diode_vt = $&diode_vt"

* ready's rise after the supply crossing, and after pb settled; the run fails if it never rises
let ready_rise = -1
let half = v(vdd)[length(v(vdd))-1]/2
meas tran ready_rise when v(ready)=$&half rise=1
if ready_rise lt 0
  echo "ready never rose"
  quit 1
end
let ready_us = (ready_rise - cross)*1e6
let ready_after_settle_us = ready_us - settle_us
meas tran ready_final find v(ready) at=$&before
let ready_low = ready_final lt half
if ready_low
  echo "ready fell again before the end"
  quit 1
end
echo "ready_us = $&ready_us"
echo "ready_after_settle_us = $&ready_after_settle_us"

* The leaks and the branch balance come from the bias_leaks bench, on the schematic bias, because
* the extracted core keeps no device names.
.endc
.end
