* legwin stepped single-tone compression at 5.25 GHz
* 40 samples a period is 4.8 ps, as fine as the two-tone run
.param frequency=5.25g samples=40
.param first_dbm=-36 level_db=2 levels=17
vlow_gain low_gain_level 0 0
.include $ROOT/benches/common/singletone.spice
.end
