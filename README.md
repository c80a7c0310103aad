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
loads, lumped inductors of Q = 10 and a supply fed through 1 nH and 0.5 ohm,
made by `signoff run signoff/legwin.toml` (the whole configuration). Each
column heads its corner with the trim code used there. Nothing has been
extracted yet.

| figure | limit | tt, code 3 | slow_cold, code 4 | slow_hot, code 3 | fast_cold, code 5 |
|---|---|---|---|---|---|
| S21 at 2.44 GHz | ≥ 10 dB | 18.86 dB | 15.04 dB | 16.09 dB | 20.48 dB |
| S21 at 5.25 GHz | ≥ 10 dB | 15.45 dB | 11.59 dB | 13.00 dB | 17.14 dB |
| S11, 2.40 to 2.48 GHz | ≤ −7 dB | −13.89 dB | −9.57 dB | −10.50 dB | −19.04 dB |
| S11, 5.15 to 5.35 GHz | ≤ −7 dB | −12.05 dB | −8.90 dB | −9.99 dB | −14.30 dB |
| NF at 2.44 GHz | ≤ 5 dB | 3.72 dB | 3.50 dB | 4.49 dB | 3.01 dB |
| NF at 5.25 GHz | ≤ 5.5 dB | 3.85 dB | 3.63 dB | 4.59 dB | 3.16 dB |
| notch, S21 at 3.5 GHz under the 2.44 GHz gain | ≥ 10 dB at tt | 14.70 dB | 12.07 dB | 13.07 dB | 14.63 dB |
| K, 0.1 to 15 GHz, lowest | > 1 | 2.26 | 2.66 | 2.74 | 1.91 |
| \|delta\|, 0.1 to 15 GHz, highest | < 1 | 0.831 | 0.799 | 0.802 | 0.854 |
| two-tone transient, smaller band gain | ≥ 10 dB | 15.45 dB | 11.59 dB | 13.00 dB | 17.14 dB |
| power | ≤ 17 mW at tt | 13.60 mW | 6.39 mW | 10.57 mW | 16.41 mW |
| start-up settling, 100 ns ramp | ≤ 1000 ns | 162.7 ns | 217.2 ns | 221.1 ns | 102.7 ns |
| start-up end state against the running .op, largest of the three runs | ≤ 10 mV, ≤ 5% | 0.0002 mV, 0.0003% | 0.0005 mV, 0% | 0.0005 mV, 0% | 0.0004 mV, 0.0003% |
| band gain balance, stretch | ≤ 2 dB at tt | 3.42 dB, missed | 3.45 dB | 3.09 dB | 3.33 dB |

![S21 and S11 at each corner](doc/sparam.png)

The plot is made by `make plot` from the sparam runs of the same signoff run.
The three start-up runs are a 100 ns ramp, a 1 ms ramp, and a release of the
reference from its zero-current state at full supply. The 30 mismatch samples
at tt, code 3, with a fixed seed, give S21 of 18.35 to 19.17 dB at 2.44 GHz and
14.80 to 15.80 dB at 5.25 GHz, and S11 of −14.57 to −12.90 dB and −12.46 to
−11.41 dBin the two bands. The notch and power rows bind at tt only. Of the
stretch rows, which gate nothing, NF at 2.44 GHz is met (3.72 dB against
4 dB at tt) and the gain balance is missed. IIP3 in both bands and the model's agreement with
the transistors wait for the Verilog-A model. The open items are listed, with
their reasons, in `signoff/pending`, which CI prints.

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
| slow_cold | ss, passives wcs | 1.08 V | −40 C | 4 |
| slow_hot | ss, passives wcs | 1.08 V | 85 C | 3 |
| fast_cold | ff, passives bcs | 1.32 V | −40 C | 5 |

## Building and testing

    make          # typical benches, then the results table
    make test     # reducer tests, then signoff run on every configuration in signoff/
    make trim     # sweeps the eight codes at each corner, rewrites spice/trim.spice
    make plot     # doc/sparam.png from the sparam runs of the last signoff run
    make cases    # rewrites the ngspice layout cases of the reducer tests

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
| scripts/ | trim sweep, block bench runner, results table, S-parameter plot |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design notes and design review |
