* legwin noise figure in low gain, 2.40 to 5.35 GHz
.include $ROOT/benches/common/noise.spice

* low gain
vlow_gain low_gain_level supply 0
.end
