* legwin noise run, shared by both gain modes
.include $ROOT/spice/legwin.spice
.include $ROOT/spice/trim.spice
.include $ROOT/benches/common/harness.spice

xlna rfin rfout trim2 trim1 trim0 en low_gain vdd 0 legwin
xharness supply vdd trim2 trim1 trim0 supply en low_gain_level low_gain 0 harness
vsupply supply 0 {vdd}

* noiseless 50 ohm ports, so F is referred to 290 K
vsource source 0 dc 0 ac 1
rsource source rfin 50 noisy=0
cpad1 rfin 0 100f
rload rfout 0 50 noisy=0
cpad2 rfout 0 100f

.control
set wr_singlescale
set wr_vecnames
option noinit
noise v(rfout) vsource lin 296 2.40g 5.35g
setplot noise1
wrdata noise.dat inoise_spectrum
echo "trim_code = $&trim_code"
.endc
