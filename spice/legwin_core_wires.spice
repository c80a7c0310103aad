* legwin_core estimated wire loads, removed once the core is drawn
* route about 20 fF a net, mim bottom plates 2% of the plate capacitance
.subckt legwin_core_wires rfin rfout in1 gate1 out1 in2 gate2 out2 bank vdd vss
* ccin bottom plate
crfin rfin vss 140f
* ccout bottom plate
crfout rfout vss 140f
* cp1 bottom plate
cin1 in1 vss 60f
cgate1 gate1 vss 20f
cout1 out1 vss 20f
* ccmid and cp2 bottom plates
cin2 in2 vss 180f
cgate2 gate2 vss 20f
cout2 out2 vss 20f
* c2 bank bottom plates
cbank bank vss 35f
cvdd vdd vss 50f
.ends legwin_core_wires
