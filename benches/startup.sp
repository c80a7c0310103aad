* legwin start-up: vdd ramps from 0 in 100 ns through 1 ohm
* settling is read to the 5 ns step limit
.param supply_start=0 ramp_time=100n run_time=3u max_step=5n
.options method=gear
.include $ROOT/benches/common/startup.spice
.end
