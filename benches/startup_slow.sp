* legwin start-up on a real supply: vdd ramps from 0 in 1 ms through 1 ohm
* A 30 ns step limit. With 100 ns, gear lost the step at slow_cold near 0.58 V on
* the schematic, and trapezoidal integration at 100 ns did the same on the extracted
* core near 0.54 ms, while 10 ns took over 20 minutes a corner there.
.param supply_start=0 ramp_time=1m run_time=1.003m max_step=30n
.options method=gear
.include $ROOT/benches/common/startup.spice
.end
