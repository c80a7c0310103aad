* legwin low-gain mode: the low_gain inverter and the switched shunts at gate1 and in2
.subckt low_gain gate1 in2 low_gain low_gain_b en_b vdd vss

* low_gain inverter, its pull-up open in sleep
* In sleep in1 and in2 sink slowly for microseconds, and drains held at vdd would feed that
* through the shunt capacitors from the supply, so the off drains float with them instead.
xminvn low_gain_b low_gain vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives only the two drain bias resistors
xminvp low_gain_b low_gain pullup vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; twice the nmos for even edges
xmsleep pullup en_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; as xminvp, in series with it
* Behind the 1 kohm drive an off switch's cgd makes its drain lossy, so low_gain is decoupled here.
xcdecouple low_gain vss cap_cmim w=50u l=8u ; about 0.6 pF, 50 ohm at 5.25 GHz

* Each shunt is capacitor, switch, resistor from its node to vss. The capacitor's bottom plate and
* the switch drain then load the node without loss when off, as the resistor is only in series with
* the small drain to source capacitance.

* load shunt at in2, about 24 ohm on at tt
xcload in2 drain_load cap_cmim w=200u l=26.6u ; about 8 pF, 8 ohm at 2.44 GHz; a smaller one lowers low-gain k near 9.4 GHz at fast_cold
xmload drain_load low_gain source_load vss sg13_lv_nmos w=48u l=0.13u ng=12 rfmode=1 ; about 13 ohm on at tt and 19 at slow_hot, scaled from an 80 um switch
xrload source_load vss vss rppd w=30u l=1u b=0 ; about 11 ohm, as a wider switch alone lowered low-gain k at fast_cold below 1
xrbload low_gain_b drain_load vss rhigh w=0.5u l=6.65u b=0 ; about 20 kohm, drain at vdd when off, no current when on

* gate shunt at gate1, about 66 ohm on at tt
xcgate gate1 drain_gate cap_cmim w=150u l=13.3u ; about 3 pF, 22 ohm at 2.44 GHz
xmgate drain_gate low_gain source_gate vss sg13_lv_nmos w=26u l=0.13u ng=10 rfmode=1 ; about 25 ohm on at tt, about 12 fF off at gate1, which l3 absorbs
xrgate source_gate vss vss rppd w=8u l=1u b=0 ; about 41 ohm, the larger part, as rppd spreads less over the corners than the switch
xrbgate low_gain_b drain_gate vss rhigh w=0.5u l=6.65u b=0 ; about 20 kohm, as for the load shunt
.ends low_gain
