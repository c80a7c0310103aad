# Legwin

Legwin is a concurrent 2.4/5.2 GHz low-noise amplifier for IHP SG13G2 at
1.2 V. Two current-reuse CMOS inverters with resistive shunt-shunt feedback
give a wideband gain, and gate peaking carries it past the 5.2 GHz band. An
L1-L2-C2 network at the output adds the 2.4 GHz band and a notch at 3.5 GHz,
and C2 is a 3-bit MIM bank whose code is chosen per corner. Both bands are
amplified at once. The PMOS gate of each inverter is split off through a MIM
capacitor and biased from a constant-gm reference, so the stages keep their
gain at 1.08 V and -40 C.

```
            CCin          L3                       CCmid          L4
 rfin ─pad──||──┬── in1 ─LLL── gate1 ─ M1 ┐   ┌──────||──┬── in2 ─LLL── gate2 ─ M3 ┐
                │    │                    │   │          │    │                    │
                │    CP1── pgate1 ─ M2 ───┤   │          │    CP2── pgate2 ─ M4 ───┤
                │            │ RB1        │   │          │            │ RB2        │
                │           vbp         out1 ─┘          │           vbp         out2
                └──R1──────────────────── out1           └──R2──────────────────── out2

   reference: constant-gm cell with start-up ─ vbp          CCout
   decoupling: 20 pF with 3 ohm from vdd        out2 ────────||──── rfout ─pad── 50 ohm
                                                                     │      │
                                                                    L1     L2
                                                                     │      │ bank
                                                                    vss   C2 bank ── vss
                                                                           (trim[2:0])
```

## Results

Every figure below is from the schematic of the core with estimated wire
loads, lumped inductors of Q = 10 and a supply fed through 1 nH and 0.5 ohm.
The run is `signoff run signoff/legwin.toml` (the whole configuration). The
typical column is at trim code 3. The worst corner's code is given beside its
value (slow_cold 5, slow_hot 3, fast_cold 5). Mismatch rows are 30 samples at
typical with a fixed seed. Nothing has been extracted yet.

| figure | limit | typical | worst corner |
|---|---|---|---|
| S21 at 2.44 GHz | ≥ 10 dB | 18.72 dB | 14.66 dB, slow_cold, code 5 |
| S21 at 5.25 GHz | ≥ 10 dB | 14.84 dB | 11.08 dB, slow_cold, code 5 |
| S11, 2.40 to 2.48 GHz | ≤ −7 dB | −13.72 dB | −9.59 dB, slow_cold, code 5 |
| S11, 5.15 to 5.35 GHz | ≤ −7 dB | −11.32 dB | −8.23 dB, slow_cold, code 5 |
| NF at 2.44 GHz | ≤ 5 dB | 3.73 dB | 4.50 dB, slow_hot, code 3 |
| NF at 5.25 GHz | ≤ 5.5 dB | 3.90 dB | 4.69 dB, slow_hot, code 3 |
| notch, S21 at 3.5 GHz under the 2.44 GHz gain | ≥ 10 dB, typical | 14.81 dB | typical only |
| K, 0.1 to 15 GHz | > 1 | 2.49 | 1.93, fast_cold, code 5 |
| \|delta\|, 0.1 to 15 GHz | < 1 | 0.831 | 0.854, fast_cold, code 5 |
| power | ≤ 17 mW, typical | 13.60 mW | typical only |
| band gain of the two-tone transient, lower band | ≥ 10 dB | 14.84 dB | 11.07 dB, slow_cold, code 5 |
| start-up settling, 100 ns ramp | ≤ 1000 ns | 162.8 ns | 221.0 ns (largest), code 3 or 5 |
| end state against the running .op, 100 ns ramp, 1 ms ramp, released from zero current | ≤ 10 mV, ≤ 5% | 0.0002 mV, 0.0003% | 0.0005 mV, 0.0003% |
| S21 at 2.44 GHz, mismatch | ≥ 10 dB | 18.21 to 19.03 dB | typical only |
| S21 at 5.25 GHz, mismatch | ≥ 10 dB | 14.20 to 15.20 dB | typical only |
| S11 lower band, mismatch | ≤ −7 dB | −14.38 to −12.76 dB | typical only |
| S11 upper band, mismatch | ≤ −7 dB | −11.71 to −10.68 dB | typical only |
| NF at 2.44 GHz, stretch | ≤ 4 dB, typical | 3.73 dB | typical only |
| band gain balance, stretch | ≤ 2 dB, typical | 3.88 dB, missed | typical only |

IIP3 in both bands and the model's agreement with the transistors wait for the
Verilog-A model. The open items are listed, with their reasons, in
`signoff/pending`, which CI prints.

## Use

| port | type | level | notes |
|---|---|---|---|
| rfin | RF input | DC blocked by CCin | 50 ohm source, 100 fF pad |
| rfout | RF output | 0 V DC through L1 | 50 ohm load, 100 fF pad |
| trim[2:0] | static digital | vss or vdd | C2 bank code, binary, trim[2] is the MSB |
| vdd | supply | 1.08 to 1.32 V | 1.2 V nominal, at most 1 nH and 0.5 ohm from the supply source |
| vss | ground | 0 V | substrate |

The core `legwin_core` adds the inductor terminals in1 and gate1 (L3), in2 and
gate2 (L4), and bank (L2). L1 to L4 stay outside the core. The trim codes are
a table in `spice/trim.spice`, keyed by corner and written by `make trim`.

| corner | process | supply | temperature | trim code |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | 3 |
| slow_cold | ss, passives wcs | 1.08 V | −40 C | 5 |
| slow_hot | ss, passives wcs | 1.08 V | 85 C | 3 |
| fast_cold | ff, passives bcs | 1.32 V | −40 C | 5 |

## Building and testing

    make          # typical benches, then the results table
    make test     # reducer tests, then signoff run on every configuration in signoff/
    make trim     # sweeps the eight codes at each corner, rewrites spice/trim.spice

`.ci/run` installs the Python requirements and runs `make test`.

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3
with the packages of `requirements.txt`, and `signoff`, the sign-off command,
which runs every bench at each corner and judges the figures against the
specification's limits. Only a last line of SIGNOFF PASS is signed off. While
items stay in `signoff/pending`, the run ends SIGNOFF OPEN.

## Layout of the project

| path | contents |
|---|---|
| spice/ | the core and its blocks, one subcircuit a file, inductors, wire loads, trim table |
| benches/ | ngspice decks for sparam, noise, function and the three start-up runs; block benches in benches/blocks/ |
| reducers/ | Python reducers from ngspice output to figures |
| tests/ | reducer tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| scripts/ | trim sweep, block bench runner, results table |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design notes and design review |
