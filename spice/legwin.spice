* legwin: core, inductors and the core's estimated wire loads
.include inductor.spice
.include legwin_core_wires.spice

.subckt legwin rfin rfout trim2 trim1 trim0 vdd vss
xcore rfin rfout in1 gate1 out1 in2 gate2 out2 bank trim2 trim1 trim0 vdd vss legwin_core
xwires rfin rfout in1 gate1 out1 in2 gate2 out2 bank vdd vss legwin_core_wires

* gate peaking, Q = 10 at each gate resonance
* 6.04 and 7.75 GHz with the loaded gate capacitance, above the high band
xl3 in1 gate1 inductor l=3.25n fq=6.04g
xl4 in2 gate2 inductor l=1.5n fq=7.75g

* dual-band output network, Q = 10 at f1 and f3
* l1 is 0.6 l2, not 1.06, because the pads, ccout and the bank load rfout
xl1 rfout vss inductor l=1.72n fq=2.44g
xl2 rfout bank inductor l=2.88n fq=3.5g
.ends legwin
