* legwin two-tone intermodulation at 2.44 GHz, tones 20 MHz apart
.param low=2.43g high=2.45g tone_dbm=-30
vlow_gain low_gain_level 0 0
.include $ROOT/benches/common/twotone.spice
.end
