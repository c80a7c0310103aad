* legwin enable runs: the running operating point to op.dat and the run to enable.dat
* pmos gates under their schematic and their extracted names, of which ngspice saves the one that exists
.save v(en) v(xlna.in1) v(xlna.out1) v(xlna.in2) v(xlna.out2) v(xlna.xcore.vbp) i(vsupply)
.save v(xlna.xcore.xstage1.pgate) v(xlna.xcore.xstage2.pgate)
.save v(xlna.xcore.xstage1_pgate) v(xlna.xcore.xstage2_pgate)

* a second control block, which ngspice runs after the deck's own
.control
* ngspice looks up a vector that the run lacks in the const plot, so these zeros stand in for the
* pmos gate names that do not exist, and one deck serves the schematic and the extracted core
setplot const
let xlna.xcore.xstage1.pgate = 0
let xlna.xcore.xstage2.pgate = 0
let xlna.xcore.xstage1_pgate = 0
let xlna.xcore.xstage2_pgate = 0
setplot tran1
if length(v(xlna.xcore.xstage1_pgate)) > 1
  set pgate1 = xlna.xcore.xstage1_pgate
  set pgate2 = xlna.xcore.xstage2_pgate
else
  set pgate1 = xlna.xcore.xstage1.pgate
  set pgate2 = xlna.xcore.xstage2.pgate
end

* the same vectors from both plots
setplot op1
let supply_current = -i(vsupply)
let in1 = v(xlna.in1)
let out1 = v(xlna.out1)
let in2 = v(xlna.in2)
let out2 = v(xlna.out2)
let vbp = v(xlna.xcore.vbp)
let pgate1 = v($pgate1)
let pgate2 = v($pgate2)
echo "supply_current $&supply_current" > op.dat
echo "in1 $&in1" >> op.dat
echo "out1 $&out1" >> op.dat
echo "in2 $&in2" >> op.dat
echo "out2 $&out2" >> op.dat
echo "vbp $&vbp" >> op.dat
echo "pgate1 $&pgate1" >> op.dat
echo "pgate2 $&pgate2" >> op.dat

setplot tran1
let en_pin = v(en)
let supply_current = -i(vsupply)
let in1 = v(xlna.in1)
let out1 = v(xlna.out1)
let in2 = v(xlna.in2)
let out2 = v(xlna.out2)
let vbp = v(xlna.xcore.vbp)
let pgate1 = v($pgate1)
let pgate2 = v($pgate2)
wrdata enable.dat en_pin supply_current in1 out1 in2 out2 vbp pgate1 pgate2
.endc
