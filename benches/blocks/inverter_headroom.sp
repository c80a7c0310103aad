* plain against split inverter, gmT against L
.include corner.lib
* 56 and 52 fingers of 2.5 um at 0.13 um, finger width scaled with L
.param lg=0.13u wn={140u*lg/0.13u} wp={130u*lg/0.13u}

* plain self-biased inverter
vsup vdd 0 {vdd}
xn1 out1 in1 0 0 sg13_lv_nmos w={wn} l={lg} ng=56
xp1 out1 in1 vdd vdd sg13_lv_pmos w={wp} l={lg} ng=52
rf1 out1 in1 100k

* split inverter, PMOS biased by a 1:52 mirror of 100 uA
xn2 out2 in2 0 0 sg13_lv_nmos w={wn} l={lg} ng=56
xp2 out2 vbp vdd vdd sg13_lv_pmos w={wp} l={lg} ng=52
rf2 out2 in2 100k
xpd vbp vbp vdd vdd sg13_lv_pmos w={wp/52} l={lg} ng=1
iref vbp 0 100u

.control
foreach l 0.13u 0.18u 0.25u 0.35u 0.5u
  alterparam lg=$l
  reset
  op
  let ip = -vsup#branch
  print $l
  print v(in1) v(in2) v(vbp)
  let gmt1 = @n.xn1.nsg13_lv_nmos[gm] + @n.xp1.nsg13_lv_pmos[gm]
  let gmt2 = @n.xn2.nsg13_lv_nmos[gm] + @n.xp2.nsg13_lv_pmos[gm]
  let id1 = @n.xn1.nsg13_lv_nmos[ids]
  let id2 = @n.xn2.nsg13_lv_nmos[ids]
  print id1 gmt1 id2 gmt2
end
.endc
.end
