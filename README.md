# Legwin

Legwin is a concurrent 2.4/5.2 GHz low-noise amplifier for IHP SG13G2 at
1.2 V. Two current-reuse CMOS inverters with resistive shunt-shunt feedback
give a wideband gain, and gate peaking carries it past the 5.2 GHz band. An
L1-L2-C2 network at the output adds the 2.4 GHz band and a notch at 3.5 GHz,
and C2 is a 3-bit MIM bank whose code is chosen per process. Both bands are
amplified at once. Legwin is one drawn macro, `legwin`, 780.5 by 817.2 um
(0.638 mm²): the core with its four inductors drawn as the kit's inductor2
spirals, modelled from their geometry. The PMOS gate of each inverter is split off through a MIM
capacitor and biased from a constant-gm reference, so the stages keep their
gain at 1.08 V and -40 C. With en low the amplifier sleeps on leakage, and
it is back at its running operating point within 360 ns of en rising. At
tt, code 3, its gain is within 1 dB of its final value 204 ns after en
rises (extracted core with lumped inductors, `make enable_records`).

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

L1 to L4 are spirals around the core (section Use), and everything else is
inside the core `legwin_core`.

## Results

Every figure below is from the extracted layout of the macro (capacitance
extraction, every RF finger a device of its own, the four spirals modelled
from their geometry), with 50 ohm ports behind 100 fF pads and a supply fed
through 1 nH and 0.5 ohm. It was made by `signoff run signoff/legwin.toml`
(the whole configuration) on the macro that `make gds` draws. Each column
heads its corner with the trim code used there, and the last column gives
the figure of the earlier release, on the extracted core with lumped
inductors of Q = 10 (codes 3, 2, 2 and 5), at the same worst corner.

| figure | limit | tt, code 3 | slow_cold, code 1 | slow_hot, code 1 | fast_cold, code 6 | before, at the worst corner |
|---|---|---|---|---|---|---|
| S21 at 2.44 GHz | ≥ 10 dB | 17.59 dB | 14.42 dB | 14.78 dB | 19.39 dB | 14.66 dB (slow_cold) |
| S21 at 5.25 GHz | ≥ 10 dB | 17.12 dB | 12.94 dB | 14.29 dB | 19.02 dB | 12.81 dB (slow_cold) |
| S11, 2.40 to 2.48 GHz | ≤ −7 dB | −15.12 dB | −10.53 dB | −11.52 dB | −17.15 dB | −10.94 dB (slow_cold) |
| S11, 5.15 to 5.35 GHz | ≤ −7 dB | −11.79 dB | −13.33 dB | −14.56 dB | −9.07 dB | −15.00 dB (fast_cold) |
| NF at 2.44 GHz | ≤ 5 dB | 3.28 dB | 3.21 dB | 4.11 dB | 2.55 dB | 4.22 dB (slow_hot) |
| NF at 5.25 GHz | ≤ 5.5 dB | 2.97 dB | 2.67 dB | 3.66 dB | 2.33 dB | 3.75 dB (slow_hot) |
| notch, S21 at 3.5 GHz under the 2.44 GHz gain | ≥ 10 dB at tt | 12.03 dB |  |  |  | 13.34 dB (tt) |
| K, 0.1 to 15 GHz, lowest | > 1 | 2.85 | 3.38 | 4.01 | 1.92 | 1.86 (fast_cold) |
| \|delta\|, 0.1 to 15 GHz, highest | < 1 | 0.851 | 0.837 | 0.803 | 0.891 | 0.864 (fast_cold) |
| two-tone transient, smaller band gain | ≥ 10 dB | 17.01 dB | 12.86 dB | 14.21 dB | 18.86 dB | 12.78 dB (slow_cold) |
| power | ≤ 17 mW at tt | 13.60 mW |  |  |  | 13.60 mW (tt) |
| start-up settling, 100 ns ramp | ≤ 1000 ns | 176.6 ns | 226.9 ns | 231.5 ns | 126.3 ns | 230.4 ns (slow_hot) |
| start-up end state against the running .op, largest of the three runs | ≤ 10 mV, ≤ 5% | 0.0004 mV, 0.0003% | 0.0005 mV, 0.0001% | 0.0004 mV, 0% | 0.0005 mV, 0.0004% | 0.0005 mV, 0.0003% (fast_cold) |
| wake-up after 2.25 us of sleep, to the running .op | ≤ 1000 ns | 275.5 ns | 358.4 ns | 346.6 ns | 219.3 ns | 358.6 ns (slow_cold) |
| wake-up after 50 ns of sleep | ≤ 1000 ns | 258.3 ns | 328.1 ns | 319.0 ns | 208.4 ns | 330.8 ns (slow_cold) |
| sleep current, 2 us after en falls | ≤ 1 uA | 0.131 uA | 0.059 uA | 0.252 uA | 0.089 uA | 0.252 uA (slow_hot) |
| S21 at 2.44 GHz with en low | ≤ −20 dB | −30.37 dB | −30.71 dB | −31.52 dB | −29.15 dB | −28.26 dB (fast_cold) |
| S21 at 5.25 GHz with en low | ≤ −20 dB | −29.21 dB | −29.42 dB | −29.76 dB | −28.58 dB | −28.50 dB (fast_cold) |
| IIP3 at 2.44 GHz, tones 20 MHz apart, model | ≥ −12 dBm | −8.49 dBm | −7.62 dBm | −9.75 dBm | −6.90 dBm | −9.95 dBm (slow_hot) |
| IIP3 at 5.25 GHz, tones 20 MHz apart, model | ≥ −14 dBm | −11.66 dBm | −13.01 dBm | −11.23 dBm | −12.06 dBm | −12.44 dBm (slow_cold) |
| model S21 against the transistors, largest difference in both bands | ≤ 1 dB | 0.022 dB | 0.009 dB | 0.018 dB | 0.028 dB | 0.020 dB (fast_cold) |
| P1dB at 2.44 GHz, model, no limit | | −17.83 dBm | −16.96 dBm | −18.98 dBm | −16.26 dBm | −19.16 dBm (slow_hot) |
| P1dB at 5.25 GHz, model, no limit | | −20.63 dBm | −21.75 dBm | −20.25 dBm | −20.94 dBm | −21.25 dBm (slow_cold) |
| band gain balance, stretch | ≤ 2 dB at tt | 0.47 dB, met | | | | 0.98 dB (tt) |
| gain step at 2.44 GHz, high less low gain | ≥ 10 dB | 12.49 dB | 12.46 dB | 11.33 dB | 13.00 dB | 11.41 dB (slow_hot) |
| gain step at 5.25 GHz, high less low gain | ≥ 10 dB | 15.08 dB | 14.55 dB | 13.81 dB | 15.83 dB | 13.13 dB (slow_hot) |
| S11 in low gain, 2.40 to 2.48 GHz | ≤ −7 dB | −20.72 dB | −21.03 dB | −20.43 dB | −16.82 dB | −20.49 dB (fast_cold) |
| S11 in low gain, 5.15 to 5.35 GHz | ≤ −7 dB | −7.67 dB | −7.85 dB | −7.97 dB | −7.60 dB | −8.49 dB (fast_cold) |
| K in low gain, 0.1 to 15 GHz, lowest | > 1 | 2.91 | 4.23 | 5.04 | 1.57 | 1.71 (fast_cold) |
| \|delta\| in low gain, 0.1 to 15 GHz, highest | < 1 | 0.852 | 0.842 | 0.809 | 0.890 | 0.864 (fast_cold) |
| NF at 2.44 GHz in low gain | ≤ 14 dB | 8.62 dB | 8.80 dB | 9.52 dB | 7.54 dB | 9.63 dB (slow_hot) |
| NF at 5.25 GHz in low gain | ≤ 14 dB | 12.20 dB | 12.20 dB | 13.02 dB | 11.06 dB | 12.50 dB (slow_hot) |
| low-gain compression, −30 to −10 dBm, 2.44 GHz | ≤ 1 dB | 0.52 dB | 0.48 dB | 0.70 dB | 0.41 dB | 0.69 dB (slow_hot) |
| low-gain compression, −30 to −10 dBm, 5.25 GHz | ≤ 1 dB | 0.14 dB | 0.02 dB | 0.30 dB | 0.05 dB | 0.34 dB (slow_hot) |
| mode change into low gain | ≤ 1000 ns | 43.8 ns | 51.5 ns | 51.8 ns | 33.2 ns | 51.2 ns (slow_hot) |
| mode change back into high gain | ≤ 1000 ns | 171.3 ns | 141.2 ns | 163.7 ns | 159.5 ns | 170.4 ns (tt) |

![S21 and S11 at each corner](doc/sparam.png)

The plot is made by `make plot` from the sparam runs of the same signoff run.
The three start-up runs are a 100 ns ramp, a 1 ms ramp, and a release of the
reference from its zero-current state at full supply. The 30 fixed-seed
mismatch samples at tt, code 3, on the extracted macro give S21 of 17.19 to
17.93 dB at 2.44 GHz and 16.57 to 17.44 dB at 5.25 GHz, and S11 of −15.41 to
−14.77 dB and −12.40 to −11.43 dB in the two bands. The notch and power rows
bind at tt only. Both stretch rows are met: NF at 2.44 GHz is 3.28 dB against
4 dB, and the band gains are 0.47 dB apart against 2 dB. The IIP3, P1dB and
S21 error rows come from the Verilog-A model (model/legwin.va), which the
model bench fits at each corner to the extracted macro through the core's
ports and then simulates, with low_gain low. The low-gain rows (gain step,
S11, K, \|delta\|, NF, compression and mode change) are transistor benches
on the same extracted macro with low_gain driven high, and the datasheet's
section Gain modes gives both modes side by side.

Against the earlier release (codes 3, 1, 1 and 6 against 3, 2, 2 and 5) the
spirals cost S11 in the 5.2 GHz band most (−9.07 dB at fast_cold against
−15.00 dB, and −7.60 dB against −8.49 dB in low gain), and IIP3 at 5.25 GHz
0.6 dB at slow_cold, while NF falls by 0.1 dB. NF at
2.44 GHz at slow_hot is 4.11 dB, above the 4.0 dB that the spirals were
expected to give, because L3's loss costs only about 0.2 dB there (design
notes, Spirals and the macro). `make lumped` runs every bench of the macro
with the lumped Q = 10 inductors in place of the spirals (doc/crossings.rst,
section Lumped inductors against the spirals).

The records outside CI are in doc/crossings.rst. The crossings of supply,
temperature and process outside the four corners (`make crossings`), the
spirals' coupling (`make coupling`) and the lumped comparison (`make
lumped`) were run on the macro. The enable records of `make enable_records`,
the gain through a mode change of `make mode_gain`, the transistor linearity
of `make linearity` and the bond wire assemblies of `make assembly` were run
on the extracted core with lumped inductors (codes 3, 2, 2 and 5) and have
not been rerun on the macro. In that linearity record the transistor
two-tone lies 0.00 to 0.40 dB above the model's IIP3 in the eight bands and
corners, and in low gain the transistors' input P1dB is −7.10 / −2.86 dBm
at tt (2.44 / 5.25 GHz, code 3) and lowest at ff, 1.08 V and 85 C
(fast_hot_low, code 5) with −9.11 / −5.63 dBm. The assembly record, where
every row held at every corner with a bond wire of 0.5 nH or 1 nH in series
with each RF pad, holds for that core alone. On the extracted macro
(codes 3, 1, 1 and 6, sparam runs not kept as a record) 0.5 nH at each RF
pad takes S11 in the 5.2 GHz band above −7 dB at fast_cold, and 1 nH does
so at every corner, so the RF pads must be connected at the die.
The datasheet, doc/datasheet.rst, gives every row at each corner, both gain
modes, the curves, the trim codes, the spirals, power over the supply and
temperature range, the ESD protection, the views and the changes from the
original design. In the run of `signoff run signoff/legwin.toml` that
made the table, every row was met at every corner and in the mismatch samples, and all seven faults
were caught: two copied spiral lines (L2 with L1's, caught by the notch, and
L4 with L3's, caught by the model's IIP3 at 5.25 GHz at every corner), the
bank's fixed capacitor, the start-up device, the bank's pull-up switch, the
low-gain switch polarity and stage 2's M3 at twice its width. The last was a
listed miss on the core with lumped inductors and is caught on the macro at
slow_cold alone (design notes, Spirals and the macro), so its row left
`signoff/pending`, which CI prints and which is now empty.

`signoff run signoff/legwin_macro.toml` ends SIGNOFF PASS on the macro: zero
DRC errors in the kit's deck, an LVS match of 85 devices and 9 ports by the
kit's KLayout deck, which extracts the spirals, the macro's LEF judged
against its layout, and S21 at 5.25 GHz of 17.12, 12.94, 14.29 and
19.02 dB at tt, slow_cold, slow_hot and fast_cold (codes 3, 1, 1 and 6) on
the extracted macro. `signoff run signoff/legwin_core.toml` ends SIGNOFF
PASS on the drawn core as the specification describes it, with lumped
inductors of Q = 10 around it: zero DRC errors, an LVS match of 81 devices
and 16 ports, the LEF abstract judged against the layout, and S21 at
5.25 GHz of 12.71 dB at worst (slow_cold, code 1), low_gain held low.

| drawn view | value | run |
|---|---|---|
| legwin.area_um2 | 637,784 um² (780.5 by 817.2 um) | `signoff run signoff/legwin_macro.toml` |
| legwin.wiring_fF | 2,513 fF, with the ESD diodes' own metal and the spirals' terminal stubs | `signoff run signoff/legwin_macro.toml` |
| legwin_core.area_um2 | 114,112 um² (573.1 by 199.1 um) | `signoff run signoff/legwin_core.toml` |
| legwin_core.wiring_fF | 2,088 fF, with the ESD diodes' own metal | `signoff run signoff/legwin_core.toml` |

The macro is 0.638 mm² (drawn layout, no trim code applies), above the
0.5 mm² it was planned within. The four
keep-outs are 257 to 321 um across, and L4 must hang from the middle of the
core's lower edge, so the spirals set the size (design notes, Spirals and
the macro).

![The macro](doc/legwin.png)

![The drawn core](doc/legwin_core.png)

The layout picture is written by `make png`.

## Use

| port | type | level | notes |
|---|---|---|---|
| rfin | RF input | DC blocked by CCin | 50 ohm source, 100 fF pad at the die, ESD diodes to vdd and vss (87.5 fF); at most −20 dBm available in high gain and −10 dBm in low gain |
| rfout | RF output | 0 V DC through L1 | 50 ohm load, 100 fF pad at the die, ESD diodes to vdd and vss (88.8 fF) |
| trim[2:0] | static digital | vss or vdd | C2 bank code, binary, trim[2] is the MSB |
| en | digital | vss or vdd, 1.2 V CMOS | high runs the amplifier, low puts it to sleep; no pull resistor |
| low_gain | digital | vss or vdd, 1.2 V CMOS | high selects the low-gain mode, static; no pull resistor |
| vdd | supply | 1.08 to 1.32 V | 1.2 V nominal, at most 1 nH and 0.5 ohm from the supply source |
| vss | ground | 0 V | substrate, joined directly to the ground of both RF ports and of the supply |

Every figure is taken with vss joined in this way. Inductance between vss
and that ground takes K below 1, because L1, the C2 bank and stage 1's
sources return to vss, so vss must reach it with as little inductance as
the assembly allows; no bench places an impedance in vss. An input above
the largest one in the rfin row drives the C2 bank's off switches beyond
the sg13_lv voltage rating, so low gain must be selected above −20 dBm; no
bench looks at device voltages. Both rest on runs of the extracted macro
that are not kept as a record; the datasheet's sections Operating
conditions and Gain modes name their corners and trim codes.

The pins are the macro's, each labelled on metal at an edge of the core in
the gaps between the spirals: vdd on Metal3 along the lower edge, rfin on
Metal5 at the left edge, rfout on Metal5, vss and en on Metal2, low_gain on
Metal3 and trim[2:0] on TopMetal1 at the right edge. build/lef/legwin.lef
gives their shapes. Inside the macro the core `legwin_core` has the
inductor terminals in1 and gate1 (L3), in2 and gate2 (L4), and bank (L2),
and each spiral's PCell terminals sit on those pins.

| spiral | between | turns | width, space | inner diameter | L at 2.44 / 5.25 GHz | Q at 2.44 / 5.25 GHz |
|---|---|---|---|---|---|---|
| L3 | in1, gate1 | 3 | 10 um, 5 um | 181 um | 3.57 / 3.77 nH | 8.8 / 11.1 |
| L4 | in2, gate2 | 2 | 8 um, 5 um | 155 um | 1.45 / 1.43 nH | 5.6 / 8.8 |
| L1 | vss, rfout | 2 | 8 um, 5 um | 185 um | 1.78 / 1.77 nH | 6.0 / 9.3 |
| L2 | bank, rfout | 3 | 8 um, 5 um | 151 um | 2.95 / 3.02 nH | 7.1 / 10.3 |

The spiral figures are from the spiral model alone (`python3
scripts/spiral_model.py table`, 27 C, no trim code applies), an estimate from
the geometry with no EM solve. The core with lumped inductors of Q = 10 around it
(spice/legwin_lumped.spice) is the amplifier as the specification describes
it, and `signoff/legwin_core.toml` signs that form off. Each RF pin
carries the kit's diodevss_2kv and diodevdd_2kv, rated 2 kV HBM by the kit,
and the pad ring must hold the supply clamp (the kit's sg13g2_IOPadVdd and
sg13g2_IOPadVss). No ESD event is simulated. The trim codes are
a table in `spice/trim.spice`, one code per process, written by `make trim`
from a sweep of the eight codes over every corner of each process on the
extracted macro. A die is trimmed once at test with the code of its process
and then keeps it over the whole supply and temperature range.

| process | corners | trim code |
|---|---|---|
| tt | tt (1.2 V, 27 C) | 3 |
| ss, passives wcs | slow_cold (1.08 V, −40 C), slow_hot (1.08 V, 85 C) | 1 |
| ff, passives bcs | fast_cold (1.32 V, −40 C) | 6 |

## Building and testing

    make          # the fourteen benches at tt side by side, then signoff's table of them
    make test     # reducer and rule tests, the drawn macro and core, their extraction, LEF and rule measures, then signoff run on every configuration
    make gds      # build/gds/legwin.gds (the macro) and build/gds/legwin_core.gds from the layout scripts, and make pex
    make pex      # build/pex/legwin.spice and legwin_core.spice, the extracted netlists with their ESD diodes and spirals, which the sign-off simulates
    make lef      # build/lef/legwin.lef and legwin_core.lef, the LEF abstracts
    make rules    # own LU.b and wide-line spacing measures on the macro and the core
    make spiral_cell  # one kit spiral in the test cell of tests/cases/spiral_cell: GDS, extraction, rule measures, signoff run
    make trim     # sweeps the eight codes over each process, rewrites spice/trim.spice
    make finger   # the finger-by-finger form of the schematic in build/finger
    make crossings  # crossings outside CI, written to doc/crossings.rst
    make plot     # doc/sparam.png from the sparam runs of the last signoff run
    make png      # doc/legwin.png and doc/legwin_core.png from the drawn macro and core
    make cases    # rewrites the ngspice layout cases of the reducer tests
    make linearity  # transistor two-tones and compression in both gain modes outside CI, written to doc/crossings.rst
    make enable_records  # sleep current at code 7, en held low over a 1 ms ramp, gain through a wake-up, outside CI
    make mode_gain  # gain through a low-gain mode change at tt, outside CI, written to doc/crossings.rst
    make assembly  # S11 and S21 with bond wires at the RF pads, outside CI, written to doc/crossings.rst
    make views    # Touchstone files of the extracted macro, build/legwin_CORNER.s2p
    make coupling # estimated coupling of every pair of spirals, and K and |delta| with it, outside CI, build/records/coupling.md
    make lumped   # every row of the macro's benches with lumped Q = 10 inductors in place of the spirals, outside CI, build/records/lumped.md
    make datasheet  # the datasheet's row tables and curves from the last signoff run

`make` builds the GDS and the extracted netlists, runs the fourteen benches
on the extracted macro at tt in one `signoff sim` call, the five of the
low-gain mode among them, and prints the table that signoff writes for it,
with the trim code. On a clean clone of the core with lumped inductors,
before the low-gain benches, it took 194 s of wall time and 599 s of CPU
time on 8 cores, with other simulations sharing the machine; it was not
timed again on the macro.

`.ci/run` installs the Python requirements, runs `make test` and prints
`signoff/pending`, its wall time and its CPU time (user and system time of
itself and its children). `make test` runs the three configurations side by
side. On a clean clone of the macro with an empty HOME it took 1,368 s of
wall time and 7,751 s of CPU time on 8 cores, with no other simulation on
the machine, passed 449 tests and ended SIGNOFF PASS on all three
configurations. The last design change, to comments, the fault patches'
context, the records' scripts and their tests, passed the same way
(452 tests) in 1,853 s with 8,527 s of CPU time on six cores
(`taskset -c 2-7`) while a two-core rehearsal held the other two. The
two-core rehearsal (`taskset -c 0,1`, clean clone of the commit before the
last design change, empty HOME) passed the same way in 4,255 s of wall time
with 8,301 s of CPU time, inside CI's 120 minutes. The change after the last
design change, to the README, the datasheet and the design review alone,
passed the same way (452 tests) in 1,072 s of wall time with 5,379 s of CPU
time on 8 cores, with no other simulation on the machine.

The project needs ngspice 45, OpenVAF, KLayout with the kit's PCells, the IHP SG13G2
kit under `$PDK_ROOT`, Python 3 with the packages of `requirements.txt`
(the `klayout` module among them), and `signoff`, the sign-off command,
which runs every bench at each corner and judges the figures against the
specification's limits. Only a last line of SIGNOFF PASS is signed off. While
items stay in `signoff/pending`, the run ends SIGNOFF OPEN.

## Layout of the project

| path | contents |
|---|---|
| spice/ | the macro, the core and its blocks, one subcircuit a file, the spiral model, the lumped inductors, trim table |
| layout/ | KLayout scripts of the drawn core, one a block, the spirals, and the scripts that assemble the core and the macro |
| benches/ | ngspice decks for sparam, noise, function, the three start-up runs, enable, isolation, the low-gain mode (low_gain, its noise and compression, the mode change), the two-tone and single-tone runs; block benches in benches/blocks/, the model bench's decks in benches/model/, the enable records' decks in benches/records/ |
| model/ | the Verilog-A model, legwin.va, and its fitting bench |
| reducers/ | Python reducers from ngspice output to figures |
| tests/ | reducer tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| scripts/ | trim sweep, finger-by-finger form, crossings, kit rule measures, block bench runner, plots |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | datasheet, design notes, design review, crossings record and plots |
