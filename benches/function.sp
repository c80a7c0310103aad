* legwin both bands at once: 2.44 and 5.25 GHz tones at -40 dBm each
.include $ROOT/spice/legwin.spice
.include $ROOT/spice/trim.spice
.include $ROOT/benches/common/harness.spice

xlna rfin rfout trim2 trim1 trim0 en low_gain vdd 0 legwin
xharness supply vdd trim2 trim1 trim0 supply en 0 low_gain 0 harness
vsupply supply 0 {vdd}

* -40 dBm available from 50 ohm is 6.32 mV open-circuit amplitude per tone
vlow source middle dc 0 sin(0 6.325m 2.44g)
vhigh middle 0 dc 0 sin(0 6.325m 5.25g)
rsource source rfin 50
cpad1 rfin 0 100f
rload rfout 0 50
cpad2 rfout 0 100f

.options method=gear reltol=1e-4
* 8 ns of settling from the operating point, then a 20 ns hann window read at each tone
.control
set wr_singlescale
set wr_vecnames
option noinit
echo "trim_code = $&trim_code"
tran 5p 28n 0 5p
linearize v(rfout) v(source)
let v_out = v(rfout)
let v_source = v(source)
wrdata function.dat v_out v_source
.endc
.end
