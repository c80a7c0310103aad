* legwin two-tone intermodulation at 5.25 GHz, tones 20 MHz apart
.param low=5.24g high=5.26g tone_dbm=-30
vlow_gain low_gain_level 0 0
.include $ROOT/benches/common/twotone.spice
.end
