* legwin gain through a mode change: a -40 dBm tone at 5.25 GHz while low_gain rises and falls
.include $ROOT/spice/legwin.spice
.include $ROOT/spice/trim.spice
.include $ROOT/benches/common/harness.spice

xlna rfin rfout trim2 trim1 trim0 en low_gain vdd 0 legwin
xharness supply vdd trim2 trim1 trim0 supply en low_gain_level low_gain 0 harness
vsupply supply 0 {vdd}

* the op is the high-gain operating point, low_gain rises at 2 ns and falls 50 ns later
* The gain is within 1 dB about 10 ns after either edge. The rest of each 50 ns gives the final
* blocks, over which the slow bias tail moves the gain by less than 0.2 dB.
.param edge=100p rise=2n fall={rise + 50n} stop_time={fall + 50n}
vlow_gain low_gain_level 0 pwl(0 0 {rise} 0 {rise + edge} {vdd} {fall} {vdd} {fall + edge} 0)

* -40 dBm available from 50 ohm
vtone source 0 dc 0 sin(0 6.325m 5.25g)
rsource source rfin 50
cpad1 rfin 0 100f
rload rfout 0 50
cpad2 rfout 0 100f

.csparam stop_time={stop_time}
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
option noinit
echo "trim_code = $&trim_code"
tran 5p $&stop_time 0 5p
linearize v(rfout) v(source) v(low_gain)
let v_out = v(rfout)
let v_source = v(source)
let low_gain_pin = v(low_gain)
wrdata mode_gain.dat low_gain_pin v_out v_source
.endc
.end
