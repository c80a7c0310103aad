* legwin start-up on a real supply: vdd ramps from 0 in 1 ms through 1 ohm
* a 10 ns step limit: with 100 ns, gear lost the step at slow_cold near 0.58 V
* (no ringing there; trap and 10 ns runs agree to 0.1 mV)
.param supply_start=0 ramp_time=1m run_time=1.003m max_step=10n
.include $ROOT/benches/common/startup.spice
.end
