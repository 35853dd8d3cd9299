idle power after calibration, clock stopped by the host, no carrier
vsupply vdd 0 pwl(0 0 10u {vdd})

* The sar runs through d_cosim, which leaks nothing, so its gate netlist on the kit's cells adds
* its leakage, held in reset with its clock low, because on transistors it stops ngspice at clock
* edges. It shares nothing with the receiver but the ideal supply, so it gets a run of its own and
* its 2,000 devices stay out of the calibration's short steps.
.param gates_alone=1

* the part under test on the measured supply
vsense vdd part_vdd 0

.if (gates_alone == 1)
xleak 0 0 0 0 leak4 leak3 leak2 leak1 leak0 leak_rst leak_done leak_fail leak_boost part_vdd 0 sar_gates

.else
vreset reset 0 pwl(0 0 {10u*1.08/vdd+1u} 0 {10u*1.08/vdd+1.002u} {vdd})
rreset reset rst_n 1k
xpin_reset rst_n 0 cparasitic c=10f

* host clock, gated by cal_done and stopped by the control script once cal_done is high
vclock clock_b 0 pulse({vdd} 0 0.5u 2n 2n 498n 1u)
xhost clk clock_b cal_done host_vdd 0 sg13g2_nor2_1
vhost host_vdd 0 {vdd}

rid3 id3 0 1k
rid2 id2 vdd 1k
rid1 id1 vdd 1k
rid0 id0 0 1k
rclear clear 0 1k

lcoil 0 coil 4u
rcoil coil rf 17.0

xrx rf clk rst_n id3 id2 id1 id0 clear wake cal_done cal_fail part_vdd 0 daywur
.endif

.include circuits/daywur.sp
.include benches/sar_cosim.sp
.include build/sar/sar_gates.sp

* the decoder is held in reset and the sar runs through d_cosim, so the looser tolerance is safe here
.option reltol=1e-4
.control

* gate netlist alone, static once the supply has settled
save v(vdd) i(vsense)
tran 5n 120u 0 50n
let ended = time[length(time)-1] gt 119.9e-6
if ended eq 0
  echo "the gate netlist's run stopped early"
  quit 1
end
meas tran gates_current avg i(vsense) from=100u to=120u
set gates_current = "$&gates_current"

* receiver
alterparam gates_alone=0
reset
save v(vdd) v(cal_done) i(vsense)
* The host stops its clock once cal_done is high, as the ports allow: the source is held high from
* there on, and its edges no longer cost steps through the idle window.
stop when v(cal_done) > 0.9
* A time step of 1 ns: at 5 ns the run stopped with timestep too small at tt as det fell at
* 41.8 us, while 1 ns, a 20 ns step limit, reltol 1e-5 and chgtol 1 fC each gave 270.70 nW
tran 1n 120u 0 50n
let early = time[length(time)-1] lt 119.9e-6
if early
  delete all
  let vdd_now = v(vdd)[length(v(vdd))-1]
  alter @vclock[pulse] = [ $&vdd_now 0 0.5u 2n 2n 498n 1 ]
  resume
end
let ended = time[length(time)-1] gt 119.9e-6
if ended eq 0
  echo "the receiver's run stopped early"
  quit 1
end
let half = v(vdd)[length(v(vdd))-1]/2
meas tran done when v(cal_done)=$&half rise=1
let late = done gt 95u
if late
  echo "calibration did not end before the idle window"
  quit 1
end
meas tran receiver_current avg i(vsense) from=100u to=120u
meas tran supply avg v(vdd) from=100u to=120u
let current = receiver_current + $gates_current
let power_nw = current*supply*1e9
echo "current = $&current"
echo "power_nw = $&power_nw"
.endc
.end
