.subckt reference vbp nbias pbias en en_b vdd vss

* beta multiplier
xmn1 nbias nbias vss vss sg13_lv_nmos w=20u l=2u ng=8 ; unit of the 1:4 pair, long l for output resistance
xmn2 pbias nbias degen vss sg13_lv_nmos w=80u l=2u ng=32 ; four units, so gm1*R is close to 1
xmp1 nbias pbias vdd vdd sg13_lv_pmos w=40u l=2u ng=16 ; wide for low vsg at slow_cold, long for output resistance
xmp2 pbias pbias vdd vdd sg13_lv_pmos w=40u l=2u ng=16 ; matches mp1
xrs degen vss vss rppd w=2u l=15u b=0 ; about 2 kohm, sets gm and with it 50 uA per branch at tt

* output branch
xmn3 vbp nbias vss vss sg13_lv_nmos w=80u l=2u ng=32 ; four mn1 units, 200 uA into the diode
xmpd vbp vbp vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 rfmode=1 ; rf device geometry, so the stage pmos devices mirror it by finger count

* start-up
xms2 start en_b vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 ; weak pull-up, under 1 uA once the cell runs, off in sleep
xms3 start nbias vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ; overpowers ms2 as soon as nbias is up
xms1 pbias start nbias vss sg13_lv_nmos w=1u l=1u ng=1 ; injects from pbias into nbias while start is high

* enable inverter and sleep clamps
xmeni en_b en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives only clamp gates, ms2 and the bank's pull-up switch
xmenp en_b en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; twice the nmos for even edges
xmcn nbias en_b vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ; mn1, mn2 and mn3 off; long l keeps its leakage off nbias while running
xmcs start en_b vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ; holds ms1 off, since start floats once ms2 is off
xmcp pbias en vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; mp1 and mp2 off
xmcv vbp en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; m2, m4 and the diode off through rb1 and rb2; pulls vbp up within a few ns

* decoupling
xcdec vbp vdd cap_cmim w=40u l=40u ; about 2.4 pF, holds vbp to vdd at rf

.ends
