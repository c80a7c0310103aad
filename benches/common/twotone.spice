* legwin two-tone run, shared by both bands and both gain modes
.include $ROOT/spice/legwin.spice
.include $ROOT/spice/trim.spice
.include $ROOT/benches/common/harness.spice

.param amplitude={2*sqrt(2*50*1e-3*pwr(10, tone_dbm/10))}
xlna rfin rfout trim2 trim1 trim0 en low_gain vdd 0 legwin
xharness supply vdd trim2 trim1 trim0 supply en low_gain_level low_gain 0 harness
vsupply supply 0 {vdd}

* each tone at tone_dbm available from 50 ohm
vlow source middle dc 0 sin(0 {amplitude} {low})
vhigh middle 0 dc 0 sin(0 {amplitude} {high})
rsource source rfin 50
cpad1 rfin 0 100f
rload rfout 0 50
cpad2 rfout 0 100f

.csparam low={low}
.csparam high={high}
.csparam tone_dbm={tone_dbm}
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
option noinit
echo "trim_code = $&trim_code"
echo "$&low $&high $&tone_dbm" > tones.dat
tran 5p 150n 0 5p
linearize v(rfout) v(source)
let v_out = v(rfout)
let v_source = v(source)
wrdata twotone.dat v_out v_source
.endc
