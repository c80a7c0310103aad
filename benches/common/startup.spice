* legwin start-up run, shared by the fast and slow supply ramps
.include $ROOT/spice/legwin.spice
.include $ROOT/spice/trim.spice
.include $ROOT/benches/common/harness.spice

xlna rfin rfout trim2 trim1 trim0 en low_gain vdd 0 legwin
xharness supply pin trim2 trim1 trim0 supply en 0 low_gain 0 harness
* the op sees the full supply, the transient the ramp
vsupply supply 0 dc {vdd} pwl(0 {supply_start} {ramp_time} {vdd})
rsupply pin vdd 1

rsource rfin 0 50
cpad1 rfin 0 100f
rload rfout 0 50
cpad2 rfout 0 100f

.csparam run_time={run_time}
.csparam max_step={max_step}
.options reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
option noinit
echo "trim_code = $&trim_code"

* running operating point at full supply
op
let op_supply = -vsupply#branch
echo "in1 $&v(xlna.in1)" > op.dat
echo "out1 $&v(xlna.out1)" >> op.dat
echo "in2 $&v(xlna.in2)" >> op.dat
echo "out2 $&v(xlna.out2)" >> op.dat
echo "vbp $&v(xlna.xcore.vbp)" >> op.dat
echo "supply_current $&op_supply" >> op.dat

tran 100p $&run_time 0 $&max_step
let vdd_pin = v(vdd)
let supply_current = -vsupply#branch
let in1 = v(xlna.in1)
let out1 = v(xlna.out1)
let in2 = v(xlna.in2)
let out2 = v(xlna.out2)
let vbp = v(xlna.xcore.vbp)
wrdata startup.dat vdd_pin supply_current in1 out1 in2 out2 vbp
.endc
