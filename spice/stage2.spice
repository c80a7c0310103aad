* legwin stage 2: current-reuse inverter with split pmos gate
.subckt stage2 in gate out vbp vdd vss
* 108 fingers of 1 um: denser than stage 1 to cut the load on out1
xm3a out gate vss vss sg13_lv_nmos w=27u l=0.13u ng=12 rfmode=1
xm3b out gate vss vss sg13_lv_nmos w=27u l=0.13u ng=12 rfmode=1
xm3c out gate vss vss sg13_lv_nmos w=27u l=0.13u ng=12 rfmode=1
xm3d out gate vss vss sg13_lv_nmos w=27u l=0.13u ng=12 rfmode=1
* 64 fingers of the reference's pmos unit: 6.4 mA mirrored from vbp
xm4a out pgate vdd vdd sg13_lv_pmos w=35u l=0.13u ng=7 rfmode=1
xm4b out pgate vdd vdd sg13_lv_pmos w=35u l=0.13u ng=7 rfmode=1
xm4c out pgate vdd vdd sg13_lv_pmos w=35u l=0.13u ng=7 rfmode=1
xm4d out pgate vdd vdd sg13_lv_pmos w=35u l=0.13u ng=7 rfmode=1
xm4e out pgate vdd vdd sg13_lv_pmos w=35u l=0.13u ng=7 rfmode=1
* about 2 kohm: light feedback, stage 2 gain set by the 50 ohm load
xr2 in out vss rppd w=1u l=7.5u b=0
* 2 pF against about 0.45 pF of pmos gate load
xcp2 in pgate cap_cmim w=36.5u l=36.5u
* 10 kohm keeps the reference from loading pgate at rf
xrb2 vbp pgate vss rppd w=0.5u l=19u b=0
.ends stage2
