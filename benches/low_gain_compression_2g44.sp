* legwin low-gain compression at 2.44 GHz: -30 dBm, then -10 dBm available
.param frequency=2.44g samples=80
.param first_dbm=-30 level_db=20 levels=2
vlow_gain low_gain_level supply 0
.include $ROOT/benches/common/singletone.spice
.end
