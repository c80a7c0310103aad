* legwin start-up on a real supply: vdd ramps from 0 in 1 ms through 1 ohm
.param ramp_time=1m run_time=1.003m max_step=100n
.include $ROOT/benches/common/startup.spice
.end
