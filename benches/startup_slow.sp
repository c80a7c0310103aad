* legwin start-up on a real supply: vdd ramps from 0 in 1 ms through 1 ohm
* A 1 us step limit. The truncation error shortens the steps only at the
* reference's start-up (0.54 ms, 0.58 V at slow_cold), so the limit alone sets the
* cost. On the first cut a step landing on that start-up lost the time step with a
* 100 ns or a 1 us limit, but not with 30 or 300 ns.
.param supply_start=0 ramp_time=1m run_time=1.003m max_step=1u
.options method=gear
.include $ROOT/benches/common/startup.spice
.end
