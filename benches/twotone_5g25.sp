* legwin two-tone intermodulation at 5.25 GHz, tones 20 MHz apart
.param low=5.24g high=5.26g tone_dbm=-30
.include $ROOT/benches/common/twotone.spice
.end
