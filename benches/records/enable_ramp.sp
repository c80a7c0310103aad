* legwin held in sleep while vdd ramps from 0 in 1 ms through 1 ohm, then en raised
.include $ROOT/spice/legwin.spice
.include $ROOT/spice/trim.spice
.include $ROOT/benches/common/harness.spice

xlna rfin rfout trim2 trim1 trim0 en low_gain vdd 0 legwin
xharness supply pin trim2 trim1 trim0 en_level en 0 low_gain 0 harness

* the op sees the full supply with en high, the transient the ramp with en low until 1 ms + 1 us
.param ramp_time=1m rise={ramp_time + 1u} stop_time={rise + 1.5u}
vsupply supply 0 dc {vdd} pwl(0 0 {ramp_time} {vdd})
rsupply pin vdd 1
ven en_level 0 dc {vdd} pwl(0 0 {rise} 0 {rise + 100p} {vdd})

* a breakpoint every 5 ns from the rise, because the 1 us step limit of the ramp is too coarse to time the wake-up
vtick tick 0 pwl(0 0 2.5n 1m 5n 0) td={rise} r=0
rtick tick 0 1k

rsource rfin 0 50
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
op
tran 100p $&stop_time 0 1u
.endc
.include $ROOT/benches/common/enable_output.spice
.end
