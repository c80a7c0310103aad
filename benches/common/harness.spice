* legwin bench harness: supply, trim, enable and low-gain pins
* the supply reaches vdd through the largest supply impedance the port table allows (1 nH, 0.5 ohm)
.subckt harness supply vdd trim2 trim1 trim0 en_level en low_gain_level low_gain vss
lsupply supply route 1n
rsupply route vdd 0.5
* trim pins from the supply or vss through 1 kohm
rt2h trim2 supply {bit2 ? 1k : 1e12}
rt2l trim2 vss {bit2 ? 1e12 : 1k}
rt1h trim1 supply {bit1 ? 1k : 1e12}
rt1l trim1 vss {bit1 ? 1e12 : 1k}
rt0h trim0 supply {bit0 ? 1k : 1e12}
rt0l trim0 vss {bit0 ? 1e12 : 1k}
* en from its level (the supply, vss or a pulse source) through 1 kohm
ren en_level en 1k
* low_gain from its level through 1 kohm
rlow_gain low_gain_level low_gain 1k
.ends harness
.param bit2={floor(trim_code/4)} bit1={floor(trim_code/2)-2*floor(trim_code/4)} bit0={trim_code-2*floor(trim_code/2)}
