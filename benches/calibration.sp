calibration time from a 10 us supply ramp, bias from zero, sar through its rtl
vsupply vdd 0 pwl(0 0 10u {vdd})
vreset reset 0 pwl(0 0 {10u*1.08/vdd+1u} 0 {10u*1.08/vdd+1.002u} {vdd})
rreset reset rst_n 1k
xpin_reset rst_n 0 cparasitic c=10f

* host clock, stopped by the host once cal_done is high
vclock clock_b 0 pulse({vdd} 0 0.5u 2n 2n 498n 1u)
xhost clk clock_b cal_done vdd 0 sg13g2_nor2_1

rid3 id3 0 1k
rid2 id2 vdd 1k
rid1 id1 vdd 1k
rid0 id0 0 1k
rclear clear 0 1k

* coil with no carrier
lcoil 0 coil 4u
rcoil coil rf 17.0

xrx rf clk rst_n id3 id2 id1 id0 clear wake cal_done cal_fail vdd 0 daywur
.include circuits/daywur.sp
.include benches/sar_cosim.sp

* reltol 3e-5, chosen on ff_hot, where the run stopped with timestep too small at 45.8 us at 1e-4,
* with no node named, and at 32.5 us at 1e-5 (at node vsupply#branch, also with a 100 ns step limit)
.option reltol=3e-5
.tran 5n 110u 0 50n
.save v(vdd) v(cal_done) v(cal_fail)
.save v(xrx.code4) v(xrx.code3) v(xrx.code2) v(xrx.code1) v(xrx.code0)
.control
* nothing follows cal_done, so the run ends there, and cal_fail, set two clocks earlier, is read
* just before it
stop when v(cal_done) > 0.9
run
let half = v(vdd)[length(v(vdd))-1]/2
meas tran cross when v(vdd)=1.08 rise=1
meas tran done when v(cal_done)=$&half rise=1
let done_us = (done - cross)*1e6
let read = done - 100n
meas tran fail_level find v(cal_fail) at=$&read
let fail = fail_level gt half
echo "done_us = $&done_us"
echo "cal_fail = $&fail"

* final code at cal_done
let final_code = 0
foreach bit 4 3 2 1 0
  let level = -1e3
  meas tran level find v(xrx.code{$bit}) at=$&read
  if level lt -1
    echo "code bit $bit not read"
    quit 1
  end
  let final_code = final_code*2 + (level gt half)
end
echo "final_code = $&final_code"
.endc
.end
