* legwin core: both stages, bias reference, coupling, the c2 trim bank and the rf pins' esd diodes
.include stage1.spice
.include stage2.spice
.include reference.spice
.include trim_bank.spice
.include low_gain.spice

.subckt legwin_core rfin rfout in1 gate1 out1 in2 gate2 out2 bank trim2 trim1 trim0 en low_gain vdd vss
* 6 pF: 5 ohm at 5.25 GHz against the 50 ohm source
xccin in1 rfin cap_cmim w=63u l=63u
xstage1 in1 gate1 out1 vbp vdd vss stage1
* 6 pF: large against the 0.6 pF of stage 2 input
xccmid out1 in2 cap_cmim w=63u l=63u
xstage2 in2 gate2 out2 vbp vdd vss stage2
* 6 pF: 5 ohm at 5.25 GHz in series with the 50 ohm port
xccout out2 rfout cap_cmim w=63u l=63u
* the kit's 2 kV HBM pair on each RF pin, at the port: pin to vss and pin to vdd,
* about 33 fF and 22 fF at 0 V DC on the pin (the supply clamp is the pad ring's)
xesdin_vss vdd rfin vss diodevss_2kv
xesdin_vdd vdd rfin vss diodevdd_2kv
xesdout_vss vdd rfout vss diodevss_2kv
xesdout_vdd vdd rfout vss diodevdd_2kv
* nbias and pbias are core nets, so that benches reach them by one name on the schematic and the extracted core
xreference vbp nbias pbias en en_b vdd vss reference
xbank bank trim2 trim1 trim0 en_b vdd vss trim_bank
* low_gain_b is a core net, so that benches reach it by one name on the schematic and the extracted core
xlow_gain gate1 in2 low_gain low_gain_b en_b vdd vss low_gain

* supply decoupling, about 20 pF
* about 3 ohm in series damps the 1 nH supply route against it (q near 2),
* while keeping the supply node low at rf for the two shared pmos sources
xcdecap1 vdd decap cap_cmim w=58u l=58u
xcdecap2 vdd decap cap_cmim w=58u l=58u
xcdecap3 vdd decap cap_cmim w=58u l=58u
xcdecap4 vdd decap cap_cmim w=58u l=58u
xrdecap decap vss vss rppd w=40u l=0.5u b=0
.ends legwin_core
