* reference block bench
.include corner.lib
.include $ROOT/spice/reference.spice
.options method=gear reltol=1e-4

.param ramp=100n held_supply=1

* stage pmos stand-ins behind 10 kohm bias resistors
.subckt stage_load vbp vdd drain2 drain4
xrb1 vbp pgate1 0 rppd w=0.5u l=19u b=0
xrb2 vbp pgate2 0 rppd w=0.5u l=19u b=0
xm2 drain2 pgate1 vdd vdd sg13_lv_pmos w=135u l=0.13u ng=27 rfmode=1
xm4 drain4 pgate2 vdd vdd sg13_lv_pmos w=175u l=0.13u ng=35 rfmode=1
.ends

* ramped supply through 1 ohm
vsupply supply 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rsupply supply vdd 1
vsense vdd vdd_reference 0
xreference vbp nbias pbias vdd_reference en_b vdd_reference 0 reference
xload vbp vdd drain2 drain4 stage_load
vhold2 drain2 0 dc 0.6 pwl(0 0 {ramp} 0.6)
vhold4 drain4 0 dc 0.6 pwl(0 0 {ramp} 0.6)

* dead state as the starting guess
* note that the op leaves this guess even with ms1 removed, so the held copy below is the check that fails without a start-up device
.nodeset v(vbp)={vdd} v(pbias)={vdd} v(nbias)=0 v(xreference.degen)=0 v(xreference.start)={vdd}

* second copy on a steady supply
vsupply_held supply_held 0 {vdd*held_supply}
rsupply_held supply_held vdd_held 1
vsense_held vdd_held vdd_reference_held 0
xheld vbp_held nbias_held pbias_held vdd_reference_held en_b_held vdd_reference_held 0 reference
xload_held vbp_held vdd_held drain2_held drain4_held stage_load
vhold2_held drain2_held 0 {0.6*held_supply}
vhold4_held drain4_held 0 {0.6*held_supply}

* the transient's initial point clamps this copy in the dead state, released at t = 0
.ic v(vbp_held)={vdd*held_supply} v(pbias_held)={vdd*held_supply} v(nbias_held)=0 v(xheld.degen)=0
+ v(xheld.start)={vdd*held_supply}

.control
save v(vbp) v(nbias) v(pbias) v(xreference.degen) v(xreference.start) i(vsense)
+ v(vbp_held) v(nbias_held) v(pbias_held) v(xheld.degen) v(xheld.start) i(vsense_held)
+ i(vhold2) i(vhold4) @n.xload.xm2.nsg13_lv_pmos[gm] @n.xload.xm4.nsg13_lv_pmos[gm]
+ @n.xreference.xmpd.nsg13_lv_pmos[ids] @n.xreference.xms1.nsg13_lv_nmos[ids] @n.xreference.xms2.nsg13_lv_pmos[ids]
set failures = 0

* operating point
op
let vbp_v = v(vbp)
let diode_finger_ua = 1e6 * @n.xreference.xmpd.nsg13_lv_pmos[ids]
let m2_ma = 1e3 * i(vhold2)
let m4_ma = 1e3 * i(vhold4)
let m2_gm_ms = 1e3 * @n.xload.xm2.nsg13_lv_pmos[gm]
let m4_gm_ms = 1e3 * @n.xload.xm4.nsg13_lv_pmos[gm]
let reference_ua = 1e6 * i(vsense)
let startup_injection_na = 1e9 * abs(@n.xreference.xms1.nsg13_lv_nmos[ids])
let startup_pullup_ua = 1e6 * abs(@n.xreference.xms2.nsg13_lv_pmos[ids])
print vbp_v diode_finger_ua m2_ma m4_ma m2_gm_ms m4_gm_ms reference_ua startup_injection_na startup_pullup_ua
set vbp_op = "$&v(vbp)"
set nbias_op = "$&v(nbias)"
set pbias_op = "$&v(pbias)"
set degen_op = "$&v(xreference.degen)"
set start_op = "$&v(xreference.start)"
set current_op = "$&i(vsense)"

* fast ramp, and the held copy
tran 1n 3u
let last = length(time) - 1
let stopped_early = time[last] lt 2.997e-6
let vbp_error = abs(v(vbp)[last] - $vbp_op)
let node_error = vector(4)
let node_error[0] = abs(v(nbias)[last] - $nbias_op)
let node_error[1] = abs(v(pbias)[last] - $pbias_op)
let node_error[2] = abs(v(xreference.degen)[last] - $degen_op)
let node_error[3] = abs(v(xreference.start)[last] - $start_op)
let current_error = abs(i(vsense)[last] / $current_op - 1)
let fast_vbp_error_mv = 1e3 * vbp_error
let fast_node_error_mv = 1e3 * vecmax(node_error)
let fast_current_error_pct = 100 * current_error
print fast_vbp_error_mv fast_node_error_mv fast_current_error_pct
if stopped_early or vbp_error gt 10e-3 or vecmax(node_error) gt 10e-3 or current_error gt 0.05
  echo "fast ramp does not end at the operating point"
  set failures = 1
end

let vbp_error = abs(v(vbp_held)[last] - $vbp_op)
let node_error[0] = abs(v(nbias_held)[last] - $nbias_op)
let node_error[1] = abs(v(pbias_held)[last] - $pbias_op)
let node_error[2] = abs(v(xheld.degen)[last] - $degen_op)
let node_error[3] = abs(v(xheld.start)[last] - $start_op)
let current_error = abs(i(vsense_held)[last] / $current_op - 1)
let held_vbp_error_mv = 1e3 * vbp_error
let held_node_error_mv = 1e3 * vecmax(node_error)
let held_current_error_pct = 100 * current_error
print held_vbp_error_mv held_node_error_mv held_current_error_pct
if stopped_early or vbp_error gt 10e-3 or vecmax(node_error) gt 10e-3 or current_error gt 0.05
  echo "held copy stays in the dead state"
  set failures = 1
end

* slow ramp
* the held copy is switched off here, because its start-up edge stalls the step control of a 1 us run
alterparam ramp=1m
alterparam held_supply=0
reset
tran 1u 1.1m
let last = length(time) - 1
let stopped_early = time[last] lt 1.099e-3
let vbp_error = abs(v(vbp)[last] - $vbp_op)
let node_error = vector(4)
let node_error[0] = abs(v(nbias)[last] - $nbias_op)
let node_error[1] = abs(v(pbias)[last] - $pbias_op)
let node_error[2] = abs(v(xreference.degen)[last] - $degen_op)
let node_error[3] = abs(v(xreference.start)[last] - $start_op)
let current_error = abs(i(vsense)[last] / $current_op - 1)
let slow_vbp_error_mv = 1e3 * vbp_error
let slow_node_error_mv = 1e3 * vecmax(node_error)
let slow_current_error_pct = 100 * current_error
print slow_vbp_error_mv slow_node_error_mv slow_current_error_pct
if stopped_early or vbp_error gt 10e-3 or vecmax(node_error) gt 10e-3 or current_error gt 0.05
  echo "slow ramp does not end at the operating point"
  set failures = 1
end

if $failures gt 0
  quit 1
end
.endc
.end
