* legwin start-up from the zero-current state at full supply
* the reference is held dead for the initial solution and released at t = 0,
* so only its start-up device can bring the core to the running state
* the rows are the end state, so the 5 ns step limit of the 100 ns ramp serves
.param supply_start={vdd} ramp_time=1n run_time=3u max_step=5n
.options method=gear
.include $ROOT/benches/common/startup.spice
.ic v(xlna.xcore.nbias)=0 v(xlna.xcore.pbias)={vdd}
.end
