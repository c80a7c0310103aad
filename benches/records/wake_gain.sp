* legwin gain through a wake-up: a -40 dBm tone at 5.25 GHz while en rises from sleep
.include $ROOT/spice/legwin.spice
.include $ROOT/spice/trim.spice
.include $ROOT/benches/common/harness.spice

xlna rfin rfout trim2 trim1 trim0 en low_gain vdd 0 legwin
xharness supply vdd trim2 trim1 trim0 en_level en 0 low_gain 0 harness
vsupply supply 0 {vdd}

* the op is the sleep operating point, and en rises at 2 ns
ven en_level 0 dc 0 pwl(0 0 2n 0 2.1n {vdd})

* -40 dBm available from 50 ohm
vtone source 0 dc 0 sin(0 6.325m 5.25g)
rsource source rfin 50
cpad1 rfin 0 100f
rload rfout 0 50
cpad2 rfout 0 100f

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
option noinit
echo "trim_code = $&trim_code"
tran 5p 500n 0 5p
linearize v(rfout) v(source) v(en)
let v_out = v(rfout)
let v_source = v(source)
let en_pin = v(en)
wrdata wake_gain.dat en_pin v_out v_source
.endc
.end
