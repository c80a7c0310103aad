* legwin stage 2: current-reuse inverter with split pmos gate
.subckt stage2 in gate out vbp vdd vss
* four devices of 12 fingers of 2.25 um: 6.2 mA at 0.71 V, about 43 mS
* narrower than m1 to keep the load on out1 small
xm3a out gate vss vss sg13_lv_nmos w=27u l=0.13u ng=12 rfmode=1
xm3b out gate vss vss sg13_lv_nmos w=27u l=0.13u ng=12 rfmode=1
xm3c out gate vss vss sg13_lv_nmos w=27u l=0.13u ng=12 rfmode=1
xm3d out gate vss vss sg13_lv_nmos w=27u l=0.13u ng=12 rfmode=1
* 35 fingers of 5 um, the reference diode's finger: 6.2 mA from vbp, about 35 mS
xm4a out pgate vdd vdd sg13_lv_pmos w=35u l=0.13u ng=7 rfmode=1
xm4b out pgate vdd vdd sg13_lv_pmos w=35u l=0.13u ng=7 rfmode=1
xm4c out pgate vdd vdd sg13_lv_pmos w=35u l=0.13u ng=7 rfmode=1
xm4d out pgate vdd vdd sg13_lv_pmos w=35u l=0.13u ng=7 rfmode=1
xm4e out pgate vdd vdd sg13_lv_pmos w=35u l=0.13u ng=7 rfmode=1
* about 500 ohm: stage 2 gain set by the 50 ohm load, lowered 0.7 dB for output swing at slow_hot
xr2 in out vss rppd w=1u l=1.875u b=0
* 2 pF against about 0.45 pF of pmos gate load
xcp2 in pgate cap_cmim w=36.5u l=36.5u
* 10 kohm keeps the reference from loading pgate at rf
xrb2 vbp pgate vss rppd w=0.5u l=19u b=0
.ends stage2
