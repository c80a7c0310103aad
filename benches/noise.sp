* legwin noise figure, 2.40 to 5.35 GHz
.include $ROOT/benches/common/noise.spice

* high gain
vlow_gain low_gain_level 0 0
.end
