detector plus rectifier noise at rest, referred to the detector input, code 12
vdd vdd 0 {vdd}

* coil with no carrier
lcoil 0 coil 4u
rcoil coil rf 17.0
xtank rf 0 tank
xrect rf rect_out pb 0 vdd 0 rectifier
xclamp rect_out 0 clamp

* zero-volt input source, used only as the reference for the input-referred noise
vin rect_out det_p dc 0 ac 1

* code 12 through the source resistance of a cell output
rc4 code4 0 1k
rc3 code3 vdd 1k
rc2 code2 vdd 1k
rc1 code1 0 1k
rc0 code0 0 1k
rrelease dec_rst_n vdd 1k
xcore det_p code4 code3 code2 code1 code0 dec_rst_n det dly gap pb ready vdd 0 core
* The decoder is left off: with its cells on det the transient operating point stopped with
* timestep too small on the extracted core. Its gates load det, dly and gap only, which sit
* behind the detector's preamp, whose differential output is the noise node.

.control
* The operating point is a 200 us transient at full supply from an empty circuit, because Newton,
* gmin and source stepping find none on the extracted core at ss_cold and ff_hot. The default
* 10 us left vref unsettled, and 100 us still moved the noise at ss_cold by 0.6%.
optran 0 0 0 100n 200u 0
op
noise v(xcore.xdet_a, xcore.xdet_b) vin dec 20 1k 10meg
setplot noise1
let gain_lf = onoise_spectrum[0]/inoise_spectrum[0]
setplot noise2
let input_uv = onoise_total/noise1.gain_lf*1e6
let output_uv = onoise_total*1e6
echo "input_uv = $&input_uv"
echo "output_uv = $&output_uv"
let gain = noise1.gain_lf
echo "preamp_gain = $&gain"
.endc
.end
