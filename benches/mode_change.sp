* legwin gain mode change: low_gain rises at 20 ns and falls 1.5 us later
.include $ROOT/spice/legwin.spice
.include $ROOT/spice/trim.spice
.include $ROOT/benches/common/harness.spice

xlna rfin rfout trim2 trim1 trim0 en low_gain vdd 0 legwin
xharness supply vdd trim2 trim1 trim0 supply en low_gain_level low_gain 0 harness
vsupply supply 0 {vdd}

.param edge=100p rise=20n fall={rise + 1.5u} stop_time={fall + 1.5u}
vlow_gain low_gain_level 0 pwl(0 0 {rise} 0 {rise + edge} {vdd} {fall} {vdd} {fall + edge} 0)

rsource rfin 0 50
cpad1 rfin 0 100f
rload rfout 0 50
cpad2 rfout 0 100f

.save v(low_gain) v(xlna.in1) v(xlna.out1) v(xlna.in2) v(xlna.out2) i(vsupply)
.csparam stop_time={stop_time}
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
option noinit
echo "trim_code = $&trim_code"

* running operating point in high gain, then the run
op
let supply_current = -i(vsupply)
let in1 = v(xlna.in1)
let out1 = v(xlna.out1)
let in2 = v(xlna.in2)
let out2 = v(xlna.out2)
echo "supply_current $&supply_current" > op.dat
echo "in1 $&in1" >> op.dat
echo "out1 $&out1" >> op.dat
echo "in2 $&in2" >> op.dat
echo "out2 $&out2" >> op.dat
tran 100p $&stop_time 0 5n
let low_gain_pin = v(low_gain)
let in1 = v(xlna.in1)
let out1 = v(xlna.out1)
let in2 = v(xlna.in2)
let out2 = v(xlna.out2)
wrdata mode.dat low_gain_pin in1 out1 in2 out2
.endc
.end
