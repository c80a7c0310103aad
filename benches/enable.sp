* legwin enable: sleep current and wake-up after a long and a short sleep
.include $ROOT/spice/legwin.spice
.include $ROOT/spice/trim.spice
.include $ROOT/benches/common/harness.spice

xlna rfin rfout trim2 trim1 trim0 en low_gain vdd 0 legwin
xharness supply vdd trim2 trim1 trim0 en_level en 0 low_gain 0 harness
vsupply supply 0 {vdd}

* en falls at 10 ns, wakes after 2.25 us of sleep, falls again for 50 ns, and each wake-up gets 1.5 us
.param edge=100p fall_long=10n sleep_long=2.25u awake=1.5u sleep_short=50n
.param rise_long={fall_long + sleep_long} fall_short={rise_long + awake} rise_short={fall_short + sleep_short}
.param stop_time={rise_short + awake}
ven en_level 0 pwl(0 {vdd} {fall_long} {vdd} {fall_long + edge} 0 {rise_long} 0 {rise_long + edge} {vdd}
+ {fall_short} {vdd} {fall_short + edge} 0 {rise_short} 0 {rise_short + edge} {vdd})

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

* running operating point, then the run
op
tran 100p $&stop_time 0 5n
.endc
.include $ROOT/benches/common/enable_output.spice
.end
