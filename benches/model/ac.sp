* legwin model fit: ac runs through the core's ports
.include ${header}
.include ${netlist}
.include ${root}/spice/inductor.spice
.include ${root}/spice/trim.spice
.include ${root}/benches/common/harness.spice

${legwin}
xharness supply vdd trim2 trim1 trim0 supply en 0 low_gain 0 harness
vsupply supply 0 {vdd}

* 50 ohm ports behind 100 fF pads, probed at the pins
vport1 source1 0 dc 0 ac 1
rport1 source1 pad1 50
cpad1 pad1 0 100f
vpin1 pad1 rfin 0
vport2 source2 0 dc 0 ac 0
rport2 source2 pad2 50
cpad2 pad2 0 100f
vpin2 pad2 rfout 0

* stage 2 gate and input drives, open unless altered to 50 ohm
vgate source3 0 dc 0 ac 0
rgate source3 block3 1e12
cgate block3 gate2 100p
vinput source4 0 dc 0 ac 0
rinput source4 block4 1e12
cinput block4 in2 100p

.control
set wr_singlescale
set wr_vecnames
option noinit
let points = ${points}

* rfin
ac lin $&points ${start} ${stop}
let v_rfin = v(rfin)
let i_rfin = i(vpin1)
let v_rfout = v(rfout)
let v_gate = v(gate2)
let v_pgate = v(${pgate}) - v(vdd)
let v_gate1 = v(gate1)
let v_pgate1 = v(${pgate1}) - v(vdd)
wrdata ac_rfin.dat v_rfin i_rfin v_rfout v_gate v_pgate v_gate1 v_pgate1

* rfout
alter vport1 ac = 0
alter vport2 ac = 1
ac lin $&points ${start} ${stop}
let v_rfout = v(rfout)
let i_rfout = i(vpin2)
wrdata ac_rfout.dat v_rfout i_rfout

* gate2
alter vport2 ac = 0
alter vgate ac = 1
alter rgate = 50
ac lin $&points ${start} ${stop}
let v_rfout = v(rfout)
let v_gate = v(gate2)
let v_pgate = v(${pgate}) - v(vdd)
wrdata ac_gate.dat v_rfout v_gate v_pgate

* in2
alter vgate ac = 0
alter rgate = 1e12
alter vinput ac = 1
alter rinput = 50
ac lin $&points ${start} ${stop}
let v_rfout = v(rfout)
let v_gate = v(gate2)
let v_pgate = v(${pgate}) - v(vdd)
wrdata ac_input.dat v_rfout v_gate v_pgate
echo "trim_code = $&trim_code"
.endc
.end
