bias leaks and diode margin, the schematic bias alone from a 10 us supply ramp
.param ramp_us=10
.param stop={ramp_us*1u+60u}
vsupply supply 0 pwl(0 0 {ramp_us*1u} {vdd})
rsupply supply vdd 1
vstop stop 0 {stop}

* thermal voltage at the run's temperature, for the diode margin
bthermal thermal 0 v={8.617333e-5*(temper+273.15)}

* The bias alone, because its device currents are read by their schematic names, which the drawn
* and extracted core does not keep. The core's gates on pb are not here, so pb_other_pct counts
* only the bias's own devices and the one unit below.
xbias vdd 0 pb nb ready bias

* one unit mirrored out of pb into a load like the dac's
vsense vdd unit_source 0
xunit unit pb unit_source vdd sg13_lv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
rload unit 0 20k

* The step is held to 20 ns on the fast ramp, because gear stopped with timestep too small
* where det first rises at 0.95 V on that ramp.
.tran 10n {stop} 0 {min(100n, ramp_us*2n)}
.save v(vdd) v(stop) v(thermal) i(vsense) v(nb)
.save @n.xbias.xpd1.nsg13_lv_pmos[ids] @n.xbias.xpd2.nsg13_lv_pmos[ids]
.save @n.xbias.xpd3.nsg13_lv_pmos[ids] @n.xbias.xpd4.nsg13_lv_pmos[ids]
.save @n.xbias.xpd5.nsg13_lv_pmos[ids] @n.xbias.xpd6.nsg13_lv_pmos[ids]
.save @n.xbias.xpn.nsg13_lv_pmos[ids] @n.xbias.xsense.nsg13_lv_pmos[ids]
.save @n.xbias.xinj.nsg13_lv_pmos[ids] @n.xbias.xrest.nsg13_lv_nmos[ids]
.save @n.xbias.xnd_0.nsg13_lv_nmos[ids] @n.xbias.xnk_0.nsg13_lv_nmos[ids]
.control
run
let end = v(stop)[0]
let before = end - 1u
meas tran final find i(vsense) at=$&before
* the lowest supply corner is 1.08 V itself, so the crossing is taken a hair below it
meas tran cross when v(vdd)=1.0799 rise=1
let outside = abs(i(vsense) - final) gt 0.02*abs(final)
let settled = vecmax(time*outside)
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
meas tran diode find v(nb) at=$&before
meas tran thermal_v find v(thermal) at=$&before
meas tran nb_branch find @n.xbias.xpn.nsg13_lv_pmos[ids] at=$&before
meas tran injector find @n.xbias.xinj.nsg13_lv_pmos[ids] at=$&before
meas tran keeper find @n.xbias.xrest.nsg13_lv_nmos[ids] at=$&before
meas tran sense find @n.xbias.xsense.nsg13_lv_pmos[ids] at=$&before
meas tran diodes find @n.xbias.xpd1.nsg13_lv_pmos[ids] at=$&before
let diode_mv = diode*1e3
let diode_vt = diode/thermal_v
echo "diode_mv = $&diode_mv"
echo "diode_vt = $&diode_vt"

* leaks into nb against the one-unit nb branch, which is the lighter of the two
let injector_pct = 100*abs(injector/nb_branch)
let keeper_pct = 100*abs(keeper/nb_branch)
echo "injector_pct = $&injector_pct"
echo "keeper_pct = $&keeper_pct"

* everything else on each node, gate tunnelling and junctions included, from the branch balance
meas tran nb_diode find @n.xbias.xnd_0.nsg13_lv_nmos[ids] at=$&before
meas tran pb_pull find @n.xbias.xnk_0.nsg13_lv_nmos[ids] at=$&before
let pb_branch = 6*diodes
let nb_other_pct = 100*(abs(nb_diode) - abs(nb_branch))/abs(nb_branch)
let pb_other_pct = 100*(abs(pb_branch) - abs(pb_pull))/abs(pb_pull)
echo "nb_other_pct = $&nb_other_pct"
echo "pb_other_pct = $&pb_other_pct"

* bias supply current, every pmos of the bias that hangs on vdd
let pmos = @n.xbias.xpd1.nsg13_lv_pmos[ids] + @n.xbias.xpd2.nsg13_lv_pmos[ids]
let pmos = pmos + @n.xbias.xpd3.nsg13_lv_pmos[ids] + @n.xbias.xpd4.nsg13_lv_pmos[ids]
let pmos = pmos + @n.xbias.xpd5.nsg13_lv_pmos[ids] + @n.xbias.xpd6.nsg13_lv_pmos[ids]
let pmos = pmos + @n.xbias.xpn.nsg13_lv_pmos[ids] + @n.xbias.xsense.nsg13_lv_pmos[ids]
meas tran supply find pmos at=$&before
let bias_na = abs(supply)*1e9
echo "bias_na = $&bias_na"
.endc
.end
