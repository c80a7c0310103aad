* legwin stage 1: current-reuse inverter with split pmos gate
.subckt stage1 in gate out vbp vdd vss
* four devices of 14 fingers of 2.5 um: 4.9 mA at 0.65 V, about 42 mS
* one device of the same width had too much gate and substrate resistance noise
xm1a out gate vss vss sg13_lv_nmos w=35u l=0.13u ng=14 rfmode=1
xm1b out gate vss vss sg13_lv_nmos w=35u l=0.13u ng=14 rfmode=1
xm1c out gate vss vss sg13_lv_nmos w=35u l=0.13u ng=14 rfmode=1
xm1d out gate vss vss sg13_lv_nmos w=35u l=0.13u ng=14 rfmode=1
* 27 fingers of 5 um, the reference diode's finger: 4.9 mA from vbp, about 28 mS
xm2a out pgate vdd vdd sg13_lv_pmos w=45u l=0.13u ng=9 rfmode=1
xm2b out pgate vdd vdd sg13_lv_pmos w=45u l=0.13u ng=9 rfmode=1
xm2c out pgate vdd vdd sg13_lv_pmos w=45u l=0.13u ng=9 rfmode=1
* about 320 ohm: sets Rin near 50 ohm at slow_cold, where the loop gain is lowest
xr1 in out vss rppd w=2u l=2.2u b=0
* 2 pF against about 0.35 pF of pmos gate load, so pgate follows in within 1.5 dB
xcp1 in pgate cap_cmim w=36.5u l=36.5u
* 10 kohm keeps the reference from loading pgate at rf
xrb1 vbp pgate vss rppd w=0.5u l=19u b=0
.ends stage1
