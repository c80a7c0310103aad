* legwin start-up: vdd ramps from 0 in 100 ns through 1 ohm
.param supply_start=0 ramp_time=100n run_time=3u max_step=1n
.options method=gear
.include $ROOT/benches/common/startup.spice
.end
