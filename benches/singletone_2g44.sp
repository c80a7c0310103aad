* legwin stepped single-tone compression at 2.44 GHz
* 80 samples a period is 5.1 ps, as fine as the two-tone run
.param frequency=2.44g samples=80
.param first_dbm=-36 level_db=2 levels=17
vlow_gain low_gain_level 0 0
.include $ROOT/benches/common/singletone.spice
.end
