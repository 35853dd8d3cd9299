clamp leakage at rest and det_p at 1 V induced

vdd vdd 0 {vdd}
xbias vdd 0 pb nb ready bias

* leakage at rest
vrest rest 0 60m
xleak rest 0 clamp

* coil and induced carrier
venvelope envelope 0 pwl(0 0 0.5u 0 0.55u 1 4.55u 1 4.6u 0)
binduced induced 0 v=v(envelope)*1*sin(2*pi*13.56meg*time)
rcoil induced coil 17
lcoil coil rf 4u

xtank rf 0 tank
xrectifier rf det_p pb 0 vdd 0 rectifier
xclamp det_p 0 clamp
* stands in for the detector input until the detector block exists
xdetector det_p 0 cparasitic c=50f

.control
save v(rf) v(det_p) i(vrest)
op
let leak_pa = -i(vrest)*1e12
echo "leak_pa = $&leak_pa"

tran 0.5n 5u 0 2n
meas tran det_p_top max v(det_p)
meas tran rf_top max v(rf)
let det_p_max_mv = det_p_top*1e3
let rf_peak_v = rf_top
echo "det_p_max_mv = $&det_p_max_mv"
echo "rf_peak_v = $&rf_peak_v"
.endc
.end
