Design notes
============

These notes keep the runs that sizing rests on and each design failure met
on the way, with its cause and fix. The amplifier runs are
``signoff sim signoff/legwin.toml BENCH --corner CORNER``, which simulate the
extracted core since the core was drawn, and the block runs are
``scripts/run_block.py CORNER DECK`` on a bench of benches/blocks/, which
simulate the schematic. Runs of the first cut used estimated wire loads in
place of the drawn core. Each note names its run, its source (schematic,
finger-by-finger form or extracted core) and the trim code.

Inverter headroom
-----------------

The plain self-biased inverter and the split inverter were compared at
typical and at slow_cold before the stages were sized. The run is
``scripts/run_block.py CORNER benches/blocks/inverter_headroom.sp``. Both
inverters have 140 um of NMOS and 130 um of PMOS at L = 0.13 um, with the
widths scaled with L. The split inverter's PMOS gate is biased from a 1:52
mirror of 100 uA. The run holds no C2 bank, so no trim code applies.

.. list-table:: Inverter current and gmT against L
   :header-rows: 1

   * - L (um)
     - plain, tt
     - plain, slow_cold
     - split, tt
     - split, slow_cold
   * - 0.13
     - 2.23 mA, 42.9 mS
     - 0.21 mA, 10.0 mS
     - 4.80 mA, 68.1 mS
     - 4.13 mA, 65.1 mS
   * - 0.18
     - 3.16 mA, 54.8 mS
     - 0.57 mA, 20.7 mS
     - 5.05 mA, 72.1 mS
     - 4.66 mA, 74.1 mS
   * - 0.25
     - 4.22 mA, 67.5 mS
     - 1.07 mA, 33.0 mS
     - 5.16 mA, 75.8 mS
     - 4.92 mA, 81.8 mS
   * - 0.35
     - 5.24 mA, 78.9 mS
     - 1.64 mA, 45.3 mS
     - 5.20 mA, 78.6 mS
     - 5.04 mA, 87.7 mS
   * - 0.5
     - 6.19 mA, 88.7 mS
     - 2.25 mA, 57.1 mS
     - 5.22 mA, 80.6 mS
     - 5.11 mA, 92.2 mS

At L = 0.13 um the plain inverter keeps 23% of its typical gmT at slow_cold
and a tenth of its current, so it cannot hold S21 or S11 there. A longer
channel buys gmT back only with a gate capacitance that S11 at 5.35 GHz cannot
afford. The split inverter keeps 96% of its gmT at L = 0.13 um, so both stages
use the split PMOS gate at minimum length.

Bias
----

The loaded amplifier run (``scripts/run_block.py tt benches/blocks/amplifier.sp``,
schematic) gives the stage bias at tt, code 3.

.. list-table:: Stage bias at tt
   :header-rows: 1

   * - stage
     - current
     - input and output level
     - NMOS gm
     - PMOS gm
   * - 1
     - 4.93 mA
     - 0.648 V
     - 41.9 mS
     - 27.5 mS
   * - 2
     - 6.19 mA
     - 0.710 V
     - 43.4 mS
     - 34.6 mS

vbp is 0.446 V. Stage 2 carries the larger current, so the gain at 5.25 GHz
into the 50 ohm load holds up.

Gate peaking
------------

L3 and L4 follow equations 7 and 8 of "A Concurrent Dual-Band Inverter-Based
Low Noise Amplifier (LNA) for WLAN Applications" (section 2.1), with the
gate capacitance of the loaded amplifier in place of the bare Cgs. That
capacitance is read from the peak of the gate-to-input transfer in an AC run
of the whole amplifier with its ports and next stage (the loaded amplifier
run at tt, code 3). The run is made on the schematic and on the
finger-by-finger form (``make finger``, then the same bench in build/finger),
whose devices are those that the extraction gives.

.. list-table:: Gate resonances at tt, code 3
   :header-rows: 1

   * - inductor
     - value
     - gate capacitance, schematic
     - resonance, schematic
     - gate capacitance, finger form
     - resonance, finger form
   * - L3 (gate1)
     - 4.0 nH
     - 0.219 pF
     - 5.38 GHz
     - 0.198 pF
     - 5.65 GHz
   * - L4 (gate2)
     - 1.5 nH
     - 0.281 pF
     - 7.75 GHz
     - 0.227 pF
     - 8.63 GHz

Both resonances are above the high band. Each inductor's series resistance
gives Q = 10 at its resonance in the finger-by-finger form, because that is
the circuit that is signed off. The values were chosen on that form, as
described in the next section. The first cut had 3.25 and 1.5 nH, chosen on
the schematic for the slow_cold rows. The planned 7 and 10 GHz (L3 of
2.5 nH, L4 of 0.85 nH) had cost 0.9 dB of S21 at 5.25 GHz at slow_cold
there.

Tuning for extraction
---------------------

After extraction signoff simulates each RF transistor finger as a device of
its own, with the kit's post-layout parameters (pre_layout=0), which remove
the overlap and fringe capacitance that the extraction draws as wiring.
``scripts/finger_form.py`` (``make finger``) writes a copy of the project in
which every rfmode=1 device of spice/ is split that way, with the
schematic's source and drain areas shared out over the fingers. The copy is
generated and never committed.

On that form the first cut (L3 3.25 nH, L4 1.5 nH, R1 of 2.85 um, R2 of
7.5 um, estimated wire loads, codes 3, 4, 3 and 5) gained 1.6 to 2.6 dB of S21,
but the worst S11 over 5.15 to 5.35 GHz at slow_cold rose from -8.90 to
-7.70 dB and K at fast_cold fell from 1.91 to 1.64 (sparam run of the form at
each corner). L3, L4, R1 and R2 were then swept on the form in sparam runs at
slow_cold, fast_cold and tt. A larger L3 lowers S11 in the upper band at
slow_cold and raises it at fast_cold, whose gate capacitance is the smallest,
and a smaller L4 trades S21 at 5.25 GHz for K. A shorter R1 lowers S11 in the
lower band at slow_cold.

.. list-table:: Sweep on the finger-by-finger form, worst values (ss code 2, ff 5, tt 3)
   :header-rows: 1

   * - L3, L4, R1, R2
     - S11 upper band, slow_cold
     - S11 upper band, fast_cold
     - S21 at 5.25 GHz, slow_cold
     - K, fast_cold
   * - 3.6 nH, 2.2 nH, 2.2 um, 7.5 um
     - -8.95 dB
     - -15.92 dB
     - 14.70 dB
     - 1.30
   * - 4.0 nH, 1.8 nH, 2.2 um, 7.5 um
     - -11.41 dB
     - -13.49 dB
     - 14.80 dB
     - 1.56
   * - 4.4 nH, 1.8 nH, 2.2 um, 7.5 um
     - -13.89 dB
     - -9.20 dB
     - 15.22 dB
     - 1.57
   * - 4.0 nH, 1.5 nH, 2.2 um, 7.5 um
     - -11.79 dB
     - -12.66 dB
     - 14.49 dB
     - 1.68
   * - 4.0 nH, 1.5 nH, 2.2 um, 3.75 um
     - -12.04 dB
     - -13.57 dB
     - 14.24 dB
     - 1.71

The last line is the design: L3 of 4.0 nH, L4 of 1.5 nH, R1 of about 320 ohm
(rppd 2 by 2.2 um) and R2 of about 1 kohm (rppd 1 by 3.75 um). It keeps about
4 dB of the gain surplus at slow_cold and gives S11 margin in both bands at
every corner. No damping resistor was needed beyond R1 and R2, which are
drawn rppd devices.

First drawn stage
-----------------

Stage 1 was drawn and extracted on its own before the core was assembled,
and its extracted netlist was put in place of its subcircuit in a copy of
the finger-by-finger form. The gate input run
(``scripts/run_block.py CORNER benches/blocks/gate_input.sp`` in each copy)
reads the impedance into gate1 behind L3 and the input impedance at rfin at
5.35 GHz, at codes 1 (slow_cold) and 3 (tt). These copies are schematic and
extracted-stage netlists, not the whole extracted core. The gate capacitance is the
series capacitance of that impedance, and its real part holds the gate
resistance with the channel and Miller terms.

.. list-table:: Stage 1 at 5.35 GHz, finger-by-finger form against extracted
   :header-rows: 1

   * - figure
     - slow_cold, form
     - slow_cold, extracted stage 1
     - tt, form
     - tt, extracted stage 1
   * - real part of the gate1 impedance
     - 53.3 ohm
     - 43.6 ohm
     - 53.6 ohm
     - 45.1 ohm
   * - gate1 capacitance
     - 215 fF
     - 230 fF
     - 242 fF
     - 256 fF
   * - Re(Zin) at rfin
     - 64.1 ohm
     - 61.9 ohm
     - 57.7 ohm
     - 62.2 ohm
   * - S11 at 5.35 GHz
     - -16.8 dB
     - -17.8 dB
     - -10.3 dB
     - -10.2 dB

The extracted stage adds about 15 fF of wiring at gate1 and lowers the real
part of its impedance by about 9 ohm, but S11 at 5.35 GHz moves by 1 dB or
less, so the form was kept as the tuning model and the rest of the core was
drawn. The copies hold no estimated wire loads, which the drawn core
replaced, so these S11 figures differ from the rows of the whole signoff run.

Schematic against extracted core
--------------------------------

The same design was signed off three ways with ``signoff run
signoff/legwin.toml --only spec``: on the schematic (rfmode=1 devices with
their fingers in one instance, no wire loads), on the finger-by-finger form
(``make finger``), and on the extracted core (the whole run of the
configuration, as in the README). The codes are 3 at tt, 1 at slow_cold and
slow_hot, and 6 at fast_cold. Each cell gives the three figures in that
order. The notch and power rows bind at tt only.

.. list-table:: Each row on the schematic / the finger-by-finger form / the extracted core
   :header-rows: 1

   * - row
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - S21 at 2.44 GHz (dB)
     - 18.33 / 19.49 / 18.75
     - 15.21 / 16.43 / 15.48
     - 15.94 / 17.02 / 16.23
     - 19.73 / 20.93 / 20.24
   * - S21 at 5.25 GHz (dB)
     - 15.60 / 18.57 / 17.97
     - 11.86 / 14.53 / 13.76
     - 13.29 / 15.91 / 15.31
     - 17.06 / 20.40 / 19.72
   * - S11, 2.40 to 2.48 GHz (dB)
     - -35.98 / -26.73 / -23.24
     - -17.04 / -19.01 / -13.55
     - -18.71 / -20.10 / -14.93
     - -20.52 / -16.68 / -24.39
   * - S11, 5.15 to 5.35 GHz (dB)
     - -11.79 / -11.48 / -15.32
     - -16.53 / -19.66 / -21.29
     - -15.01 / -17.16 / -24.91
     - -9.82 / -8.38 / -10.90
   * - NF at 2.44 GHz (dB)
     - 3.83 / 3.29 / 3.36
     - 3.58 / 3.15 / 3.24
     - 4.58 / 4.03 / 4.13
     - 3.12 / 2.62 / 2.68
   * - NF at 5.25 GHz (dB)
     - 3.67 / 2.77 / 2.93
     - 3.32 / 2.55 / 2.69
     - 4.25 / 3.33 / 3.48
     - 3.10 / 2.25 / 2.41
   * - notch (dB)
     - 11.87 / 11.02 / 12.89
     - 
     - 
     - 
   * - K, lowest
     - 2.01 / 1.54 / 1.96
     - 2.38 / 1.91 / 2.52
     - 2.40 / 1.89 / 2.47
     - 1.78 / 1.35 / 1.70
   * - \|delta\|, highest
     - 0.845 / 0.846 / 0.845
     - 0.812 / 0.813 / 0.812
     - 0.812 / 0.813 / 0.812
     - 0.864 / 0.864 / 0.864
   * - power (mW)
     - 13.60 / 13.60 / 13.60
     - 
     - 
     - 
   * - two-tone transient, smaller band gain (dB)
     - 15.58 / 18.59 / 17.96
     - 11.85 / 14.56 / 13.76
     - 13.28 / 15.94 / 15.32
     - 17.01 / 20.40 / 19.67
   * - start-up settling (ns)
     - 160.8 / 159.7 / 165.4
     - 214.7 / 213.7 / 219.6
     - 218.9 / 217.4 / 225.7
     - 101.4 / 100.9 / 103.7

The form follows the extracted core within 1 dB of S21 and 0.2 dB of NF.
The schematic underestimates the gain at 5.25 GHz by 1.9 to 2.7 dB and
overstates the NF by 0.3 to 0.8 dB, because its RF devices keep the
per-instance gate resistance and the pre-layout overlap capacitance. S11
differs most, because the drawn routing and plates add 12 to 55 fF to vss on
each RF net, which neither schematic holds. The extracted netlist of
``signoff run signoff/legwin_core.toml`` gives rfin 37.6, in1 17.4, gate1
23.1, out1 51.6, in2 47.0, gate2 20.0, out2 46.5, rfout 54.9 and bank
12.0 fF. Every row keeps at least 3.76 dB
of margin in S21 and 3.90 dB in S11 on the extracted core.

Transistor two-tone
-------------------

The two-tone runs (benches/twotone_2g44.sp and benches/twotone_5g25.sp,
tones 20 MHz apart at -30 dBm each, 100 ns FFT window after 50 ns) were made
on the finger-by-finger form while tuning, at tt and slow_hot, as a record
for the model's IIP3. They are not signed off and are not run in CI.

.. list-table:: Transistor IIP3 on the finger-by-finger form
   :header-rows: 1

   * - design
     - 2.44 GHz, tt
     - 2.44 GHz, slow_hot
     - 5.25 GHz, tt
     - 5.25 GHz, slow_hot
   * - R2 of 1 kohm, wire loads, codes 3 and 2
     - -9.85 dBm
     - -11.00 dBm
     - -11.12 dBm
     - -10.95 dBm
   * - R2 of 500 ohm, codes 3 and 1 (the design)
     - -9.62 dBm
     - -11.03 dBm
     - -10.32 dBm
     - -10.45 dBm

On the extracted core the 2.44 GHz run at slow_hot gave -10.95 dBm with R2 of
1 kohm (code 2) and -10.34 dBm with R2 of 500 ohm (code 1), where the form
without wire loads carries 0.7 dB more gain. The lower band at slow_hot is
the weakest case, because the output network raises the swing at out2 there
and the supply is 1.08 V. R2 was halved to 500 ohm for it, at a cost of
0.7 dB of S21 at 2.44 GHz, which leaves 1.7 dB above the -12 dBm limit on the
extracted core, short of the 2 dB aimed at. The 5.25 GHz band keeps about
3.5 dB above its -14 dBm limit.

Verilog-A model
---------------

The model (model/legwin.va, compiled by OpenVAF in each model run) is a
two-port of second-order sections on internal nodes, each written as
(n0 + n1 s) / (s² - S s + P) with time in units of 1/(2π 1 GHz). The input
side holds the input admittance and the transfers from rfin to the two stage 2
gate drives, the gate2 voltage (behind L4) and the pgate voltage against vdd
(behind CP2). The three share eight sections driven by V(rfin). Each drive
passes a cubic y = x - a3 x³. The output side is a Norton source, the
short-circuit current of each drive plus the output admittance, on eight
sections shared by the three responses, each driven by its own input.

The model bench (``python3 -m model.bench``, a command bench of
signoff/legwin.toml) fits the model at each corner from $SIGNOFF_NETLIST, so
from the extracted core in the sign-off run. Its AC deck places the core and
the four inductors at top level, so that every core port is a bench net, and
reads pgate by its flat extracted name (xstage2_pgate) or its schematic path,
whichever the netlist holds. Four AC runs from 0.1 to 16 GHz on a 10 MHz grid
drive rfin, rfout, gate2 and in2 in turn, the last two through 50 ohm behind
100 pF. The gate2 and in2 runs give, at each frequency, two equations for the
output per volt of each drive. The poles and residues come from scikit-rf's
vector fitting, eight starting pairs a side. At tt (code 3, extracted) the
output rebuilt from the two drives in the rfin run agrees with it within
0.02 dB in both bands, and the compiled model's S21 agrees with the sparam
bench within 0.017 dB there.

Each cubic comes from one stepped single tone on the transistors per band,
three steps of -36, -26 and -21 dBm available, each with a 1.2 ns ramp,
2 ns of settling and a 2 ns window of whole periods (section CI time gives
the four-step form that it replaced and the figures of both). The complex gain of the
steps is fitted as g0 (1 - k A² - m A⁴) in the amplitude A at rfin, and the
two bands' k give a3 of both drives by least squares, since the drives share
the output differently in the two bands. The model then runs its own AC, a
two-tone transient per band (tones 20 MHz apart at -30 dBm each, 100 ns
window after 50 ns) and a single-tone sweep from -30 to 0 dBm for P1dB.

.. list-table:: Model bench on the extracted core, ``signoff run signoff/legwin.toml`` on a clean clone
   :header-rows: 1

   * - corner
     - IIP3 at 2.44 GHz
     - IIP3 at 5.25 GHz
     - P1dB at 2.44 GHz
     - P1dB at 5.25 GHz
     - S21 error
     - a3 gate2, pgate (1/V²)
   * - tt, code 3
     - -9.13 dBm
     - -11.19 dBm
     - -18.42 dBm
     - -20.24 dBm
     - 0.017 dB
     - 8.3, -7.4
   * - slow_cold, code 1
     - -8.63 dBm
     - -12.02 dBm
     - -17.91 dBm
     - -20.89 dBm
     - 0.021 dB
     - 18.5, -38.6
   * - slow_hot, code 1
     - -10.61 dBm
     - -11.05 dBm
     - -19.75 dBm
     - -20.08 dBm
     - 0.021 dB
     - 8.5, 8.9
   * - fast_cold, code 6
     - -7.26 dBm
     - -11.37 dBm
     - -16.65 dBm
     - -20.37 dBm
     - 0.022 dB
     - 8.1, -20.1

The bench takes 226 s of CPU time and 145 s of wall time at tt, code 3, in a
``signoff sim signoff/legwin.toml model --corner tt`` run on an otherwise idle
machine, with its AC runs and then its two single tones side by side.

The bench was also run on the schematic (``signoff sim signoff/legwin.toml
model --schematic``), where it reads pgate by its hierarchical name. At tt,
code 3, it gave -8.55 and -8.50 dBm with an S21 error of 0.024 dB, and at
slow_cold, code 1, -8.43 and -9.27 dBm. The model has no reverse transfer, so
its S12 is zero, and its S11 and S22 come from the fitted port admittances.

The split between the two a3 moves widely from corner to corner, because the
bands tell the drives apart only weakly. At tt the pgate drive is 0.68 of the
gate2 drive at 2.44 GHz and 0.47 of it at 5.25 GHz (AC runs of the model
bench, extracted, code 3). The IIP3 of each
band follows the transistors' compression in that band whatever the split,
so a3 is a fitted figure and not a device parameter.

The transistor two-tones of ``make linearity`` on the extracted core (tones
20 MHz apart at -34 dBm each, Crossings, section Transistor linearity) lay
0.09 to 0.34 dB above the IIP3 of the four-step model in both bands at all
four corners. Against the three-step model of the table above they lie 0.10
to 0.20 dB above it in seven of the eight bands and corners, and 0.03 dB
below it at 5.25 GHz at slow_hot (-11.08 against -11.05 dBm). The model
overstates IIP3 by no more than that 0.03 dB, and stage 1 has no cubic of
its own. With the ESD diodes drawn (codes 3, 1, 1 and 5) the transistors lie
0.10 to 0.22 dB above the model in seven bands and corners and 0.04 dB below
it at 5.25 GHz at slow_hot (-11.19 against -11.15 dBm).

Stage 2 fault
-------------

The stage 2 fault must move a figure of the model far enough to fail a row.
The candidates were slips of the stage 2 subcircuit, each run with the model
bench on the schematic at slow_hot (code 1), against -10.26 and -8.70 dBm for
the design in the same run. Most slips lower the gain and so raise IIP3,
which is input-referred.

.. list-table:: Candidate slips, model IIP3 on the schematic at slow_hot
   :header-rows: 1

   * - slip
     - 2.44 GHz
     - 5.25 GHz
   * - R2 of 1 kohm (w = 0.5 um), run on the extracted core only
     - -11.21 dBm, against -10.70 dBm
     - -11.27 dBm, against -11.17 dBm
   * - R2 of 5 kohm (l = 18.75 um)
     - -9.63 dBm
     - -7.93 dBm
   * - R2 of 2 kohm (l = 7.5 um)
     - -10.59 dBm
     - -8.66 dBm
   * - three of the four M3 devices
     - -10.48 dBm
     - -7.70 dBm
   * - four of the five M4 devices
     - -10.07 dBm
     - -9.03 dBm
   * - M4 of twice the width
     - -10.12 dBm
     - -8.40 dBm
   * - CP2 of a tenth the area
     - -9.35 dBm
     - -9.39 dBm
   * - RB2 of 1 kohm
     - -10.15 dBm
     - -8.84 dBm
   * - RB2 to vss in place of vbp
     - -3.26 dBm
     - -5.52 dBm
   * - R2 from gate in place of in
     - -10.14 dBm
     - -8.69 dBm
   * - CP2 from gate in place of in
     - -11.13 dBm
     - -12.28 dBm
   * - stage 2 in and gate pins swapped in the core
     - -9.91 dBm
     - -7.33 dBm

CP2 on gate2 moves the upper band most, because the pmos drive then takes
the L4 peak, but in the drawing the in2 net reaches CP2's top plate at the
core level, so the slip cannot be drawn by one change to the stage's layout
script. With the pins swapped the model missed the transistors' S21 by 4.7 dB,
because its two drives no longer describe the stage. The fault kept is M3
entered at twice its width (w = 54 um, fingers of 4.5 um), a finger-width
slip that one size table carries into the drawing. On the schematic at
slow_cold (code 1) it moved the model's IIP3 at 5.25 GHz from -9.27 to
-12.96 dBm, because the larger gate capacitance pulls the L4 resonance
towards the upper band. On the extracted core at slow_cold it gave -14.88
against -12.16 dBm, which fails the specification's -14 dBm, and -9.14
against -8.78 dBm at 2.44 GHz, which does not fail the lower band's row. The
fault is therefore one entry, stage2_nmos_width_doubled, on spec:iip3_high.

Band gain balance
-----------------

The stretch row asks for the two band gains within 2 dB at tt, and the design
meets it at 0.79 dB (S21 of 18.75 and 17.97 dB, sparam, extracted, code 3).
Three attempts to bring the gains closer were run with the sparam and noise
benches on the extracted core. Inductors are outside the core and the trim
code is a table, so none of them needs a new GDS.

.. list-table:: Gain balance attempts, extracted core
   :header-rows: 1

   * - attempt
     - gain balance at tt
     - cost
   * - 1. L4 of 1.6 nH (code 3)
     - 0.68 dB
     - IIP3 at 5.25 GHz at slow_cold -12.75 against -12.16 dBm (model
       bench, code 1), K at fast_cold 1.665 against 1.697 (code 6)
   * - 2. code 4 at tt in place of 3
     - 0.63 dB
     - notch 12.47 against 12.89 dB
   * - 3. L4 of 1.6 nH and code 4 at tt
     - 0.52 dB
     - both of the above, notch 12.45 dB
   * - design, L4 of 1.5 nH and code 3 at tt
     - 0.79 dB
     - none

Every binding row held at every corner in each attempt (sparam and noise at
the four corners, and the model bench at slow_cold). The best figure,
0.52 dB, is not kept. It buys 0.27 dB in a stretch row that is met with
1.21 dB to spare and pays 0.59 dB of the 1.84 dB left in the IIP3 row at
5.25 GHz at slow_cold, the thinnest model margin, and 0.45 dB of the notch
margin. Code 4 would also overrule the trim sweep's criterion at tt for a row
that the sweep does not weigh. NF at 2.44 GHz stays at 3.36 dB at tt in every
attempt, so the NF stretch row holds.

Layout
------

The drawn core (``make gds``, build/gds/legwin_core.gds, built in CI and
never committed) is one KLayout script a block under layout/, with
layout/legwin_core.py placing the blocks and the core-level capacitors and
writing every strap. Every device is a PCell of the kit's SG13_dev library.
The signal runs left to right: rfin, CCin, stage 1, CCmid, stage 2, CCout,
rfout, with the trim bank at the top right, and the four decoupling
capacitors, their damping rppd and the reference along the bottom. The
inductor terminals in1, gate1, in2, gate2 and bank leave at the top edge on
TopMetal1 and TopMetal2, 8 um wide. The vdd and vss buses are 10 um wide on
Metal2 and Metal3.
The enable inverter and the four clamps sit at the right end of the
reference. en enters on Metal2 at the core's right edge, and en_b runs on
Metal3 from the reference up to the bank's pull-up switch, which has an
NWell and an ntap of its own.

The low-gain block (layout/low_gain.py) is a strip row of its own above the
vdd bus, 371.2 by 29.7 um, from stage 1's left edge to short of the bank's
riser (x 118.2 to 489.4 um, y 169.4 to 199.1 um). Its capacitors are long
strips so that the row stays low: the gate shunt's 150 by 13.3 um capacitor
lies over a 12.8 um device strip on the left part, and the load shunt's 200
by 26.6 um capacitor fills the right part. The in2 and gate2 risers cross the
row in a 15.5 um gap between the two parts, where the block draws nothing on
TopMetal2, and each riser drops onto its TopMetal1 link with a TopVia2 stack
(gate1 at the row's left edge, in2 inside the gap, under the in2 riser). The
in2 link passes under the gate2 riser to the load capacitor's top plate.
Along the device strip, from the left: the 50 by 8 um low_gain decoupling
capacitor over the vss rail, the gate shunt (rgate on the rail, mgate above
it with its sources on rgate's upper head, its drains on a Metal2 bar and a
Metal5 riser up into the gate capacitor's bottom plate), rbgate, the
low_gain inverter, rbload and the load shunt, whose drain runs on Metal5
through the gap into the load capacitor's bottom plate. The two 20 kohm bias
resistors are rhigh, 6.65 um long, standing between the low_gain_b line and
the drain bars. The vss rail runs along the strip's bottom edge and reaches
the vss bus on Metal1 and Metal2 through the gaps left of stage 1 and stage
2, crossing the vdd bus on Metal1. The inverter takes vdd from the bus below
on Metal3. low_gain (Metal3) and en_b (Metal4) run along the strip, drop
through the gap and continue along the load part's bottom edge below its
capacitor: low_gain to the core's right edge, en_b down the gap between
CCout and the bank to the bank's riser. The core measures 573.1 by 199.1 um
(114,112 um2), 31.7 um taller than without the low-gain block.

.. figure:: legwin_core.png

   The drawn core, written by ``make png`` (scripts/layout_png.py).

.. list-table:: Matching and ties
   :header-rows: 1

   * - block
     - what is matched, and how
   * - reference
     - mn1, mn2 and mn3 are nine units of w = 20 um, ng = 8 in one row,
       B C B C A C B C B (A mn1, B mn2, C mn3), so both 1:4 pairs share one
       centroid. mp1 and mp2 are two half units each, mp1 mp2 mp2 mp1.
   * - stages
     - R1 and R2 each sit between two dummy rppd of the same size with both
       heads on vss, which LVS drops as shorted dummies. M1 has one tie strip
       of its own, the only tie within 20 um of it.
   * - trim bank
     - the seven unit cmim in one row, D 2 1 2 0 2 1 2 D, with a dummy unit
       on vss at each end. Each 98 um pull-up is two 49 um rppd in series.
   * - low gain
     - each switch has a ptap just past the end of its source resistor, on a
       Metal1 drop to the rail, and the inverter's NMOS a tie of its own.
       The two PMOS share one NWell with an ntap on vdd.
   * - every block
     - ptap strips keep every N+ area within 20 um of a tie (LU.b), each
       rppd has a tie beside it and every NWell has an ntap on vdd.

``scripts/kit_rules.py`` measures LU.b and the wide-line spacing rules on the
GDS in ``make test`` (``make rules``), as a check of the project's own beside
the kit's DRC deck. It flags any part of an N+ area farther than 20 um from a
tie, where the kit's deck flags an N+ area only when no part of it is near a
tie.

Enable
------

The enable adds seven devices to the core, each with its size reason beside
it in the schematic. In spice/reference.spice an inverter (NMOS 1/0.13 um,
PMOS 2/0.13 um) makes en_b from en, and it drives only the clamp gates, ms2
and the bank's pull-up switch. Four clamps hold the reference in sleep:
nbias and start to vss through NMOS of 1/0.5 um (gate en_b), pbias to vdd
through a PMOS of 1/0.5 um and vbp to vdd through a PMOS of 2/0.13 um
(gate en). The long clamps keep their leakage off nbias and pbias while the
amplifier runs; the vbp clamp is short because it lifts vbp's 2.4 pF within
a few nanoseconds. ms2's gate moved from vss to en_b, because tied to vss it
conducts in every mode (design review E1). In spice/trim_bank.spice a PMOS
of 4/0.13 um (gate en_b) feeds the three bank pull-ups from vdd. An on bank
switch draws about 24 uA through its 50 kohm pull-up at any en, so without
this switch the sleep current would be set by the trim code. The switch
drops 29.6 to 41.5 mV at code 7 over the four corners (schematic, ``.op``
with en high, not kept as a bench), which lowers the reverse bias of an off
switch's drain by that much.

.. list-table:: Enable rows on the schematic and on the extracted core
   :header-rows: 1

   * - corner
     - wake-up, schematic / extracted
     - short wake-up, schematic / extracted
     - sleep current, schematic / extracted
     - isolation 2.44 / 5.25 GHz, schematic
     - isolation 2.44 / 5.25 GHz, extracted
   * - tt, code 3
     - 269.4 / 276.7 ns
     - 246.2 / 258.3 ns
     - 0.130 / 0.131 uA
     - -24.75 / -22.70 dB
     - -27.26 / -27.01 dB
   * - slow_cold, code 1
     - 348.6 / 359.8 ns
     - 316.2 / 327.1 ns
     - 0.059 / 0.059 uA
     - -25.29 / -22.95 dB
     - -27.94 / -27.32 dB
   * - slow_hot, code 1
     - 333.9 / 346.8 ns
     - 298.3 / 313.9 ns
     - 0.250 / 0.251 uA
     - -25.43 / -23.18 dB
     - -28.07 / -27.54 dB
   * - fast_cold, code 6
     - 217.0 / 218.9 ns
     - 202.0 / 209.5 ns
     - 0.089 / 0.089 uA
     - -24.01 / -22.12 dB
     - -26.43 / -26.39 dB

The extracted figures are from ``signoff run signoff/legwin.toml``, the
schematic figures from ``signoff sim`` of the enable and isolation benches
on a copy of the configuration without its layout key. At every corner the
supply current is the last signal to settle on wake-up. The wake-up runs at
0.2 to 0.36 of its 1000 ns limit, the sleep current at most 0.25 of its
1 uA limit (slow_hot), and the isolation keeps 6.4 dB of margin at its
worst (fast_cold, 5.25 GHz). The extracted core isolates 2.5 to 4.6 dB
better than the schematic; the cause was not separated. Because the margin
is above 2 dB, the shunt switch from in2 to vss that the plan holds in
reserve (design review E3) is not added. The sleep current 2 us after en
falls is still falling: after a 1 ms supply ramp with en held low it is
about half as large at tt and a fortieth at slow_cold (crossings record,
section Enable).

The enable fault ties the bank pull-ups to vdd, as the core was before the
switch, in the schematic and the layout script (build = "make gds"). With
the process code every corner has a bit on, and the sleep current rises to
19.7 to 59.2 uA, so the sleep current row catches it at every corner.

ESD protection
--------------

The kit's diode pair sits on each RF pin, diodevss_2kv to vss and
diodevdd_2kv to vdd, drawn with the kit's PCell beside the port. The rfin
pair takes a 24 um column between the stage 1 spine and CCin, and the rfout
pair sits under the vss bus at the right edge. The core grew from 549.1 to
573.1 um in width, and from 91,926 to 95,944 um² (``signoff run
signoff/legwin_core.toml``, which matched 69 devices and 15 ports in the
kit's KLayout deck). Per pin the pair adds 54.7 fF of junction from the
model (33.0 fF for the vss diode at 0 V, 21.7 fF for the vdd diode reverse
biased by 1.2 V) and its own metal 32.8 fF on rfin and 34.1 fF on rfout, the
difference in the extraction against the core without the diodes.

``make trim`` swept the eight codes again with the diodes in (extracted
core, every corner). tt keeps code 3 and ss code 1, and ff moves from code
6 to code 5. The smallest margins over the rows the code is chosen on are
2.96, 3.07 and 2.47 dB, all on the notch. The table below compares the
thinnest rows of ``signoff run signoff/legwin.toml`` before the diodes
(codes 3, 1, 1 and 6) with the run with them (codes 3, 1, 1 and 5). Every
row holds at every corner and in the 30 mismatch samples. S11 in the
5.2 GHz band at fast_cold gains 1.5 dB, mostly from the new ff code.

.. list-table:: Rows that moved most with the ESD diodes, extracted core
   :header-rows: 1

   * - row
     - tt, without / with
     - slow_cold
     - slow_hot
     - fast_cold
   * - S11, 2.40 to 2.48 GHz (dB)
     - -23.22 / -19.89
     - -13.55 / -12.91
     - -14.93 / -13.83
     - -24.39 / -22.59
   * - S11, 5.15 to 5.35 GHz (dB)
     - -15.33 / -17.97
     - -21.29 / -16.70
     - -24.94 / -20.17
     - -10.91 / -12.40
   * - NF at 2.44 GHz (dB)
     - 3.36 / 3.43
     - 3.24 / 3.31
     - 4.13 / 4.21
     - 2.68 / 2.74
   * - NF at 5.25 GHz (dB)
     - 2.93 / 3.06
     - 2.69 / 2.82
     - 3.48 / 3.65
     - 2.41 / 2.51
   * - IIP3 at 2.44 GHz, model (dBm)
     - -9.14 / -9.07
     - -8.64 / -8.61
     - -10.61 / -10.57
     - -7.26 / -7.18
   * - IIP3 at 5.25 GHz, model (dBm)
     - -11.19 / -11.26
     - -12.02 / -12.00
     - -11.05 / -11.15
     - -11.37 / -11.46

Noise figure retune
~~~~~~~~~~~~~~~~~~~

With the diodes in, NF at 2.44 GHz at slow_hot is 4.21 dB, 0.79 dB under
its 5 dB limit, and every other NF keeps more than 1 dB. One retune was
tried for 1 dB of margin there without giving up IIP3 margin, and none was
kept. A ``.noise`` with each device's contribution on the finger-by-finger
form at slow_hot, code 1, 2.44 GHz (NF 4.07 dB, 0.14 dB under the extracted
core) put 24.5% of the output noise in M2's channel, 23.4% in R1, 22.7% in
M1's channel, 16.1% in L3's series resistance and 8.7% in stage 2. The
diodes add 0.01% of their own and cost NF through their capacitance at
rfin. Three candidates were run on the form at every corner, with the
model bench at slow_hot and slow_cold for IIP3.

.. list-table:: NF retune candidates, finger-by-finger form with the diodes
   :header-rows: 1

   * - candidate
     - NF 2.44 GHz, slow_hot, code 1
     - IIP3 2.44 GHz, slow_hot, change
     - power at tt
   * - none
     - 4.07 dB
     - -11.41 dBm
     - 13.60 mW
   * - R1 from 2.2 to 2.6 um long
     - 3.87 dB
     - -0.44 dB
     - 13.60 mW
   * - a fourth M2 device of 9 fingers of 5 um
     - 3.83 dB
     - -0.47 dB
     - 15.38 mW
   * - the same with CCin 75 um square
     - 3.78 dB
     - -0.44 dB
     - 15.38 mW

Each change that lowers the noise enough raises stage 1's gain or current
and costs about 2 dB of IIP3 margin at 2.44 GHz at slow_hot for each dB of
NF, because stage 1 itself compresses more at 1.08 V. With the form's
offset to the extracted core the best reaches about 3.92 dB, 0.08 dB past
the 1 dB margin, for 0.45 dB of the 1.43 dB IIP3 margin at 2.44 GHz, 1.8 mW
and most of the S11 margin in the 5.2 GHz band at fast_cold on the form
(-7.16 against -9.36 dB). CCin alone costs no IIP3 but gains only 0.04 dB.
The design keeps 0.79 dB of NF margin and its IIP3 margin. The runs were
``signoff sim`` of the noise, sparam and model benches on copies of the form
with each change.

Low-gain mode
-------------

The low-gain mode cuts stage 1's gain into in2 with two switched shunts to
vss and leaves stage 2, the output network and the bias as they are. Each
shunt is a MIM capacitor, an sg13_lv NMOS switch and an rppd in that order
from its node (section Failures and fixes, Off shunts in series with their
resistors): about 24 ohm at in2 (8 pF, 48 um, 11 ohm) and about 66 ohm at
gate1 behind L3 (3 pF, 26 um, 41 ohm). Each switch drain is held at vdd
through a 20 kohm rhigh from low_gain_b when off, so no DC current flows in
any mode. On the finger-by-finger form (no samples, codes 3, 1, 1 and 5)
the step was 12.41 dB at worst (2.44 GHz, slow_hot), the low-gain K 1.25 at
fast_cold and NF at 2.44 GHz at slow_hot 4.08 dB in high gain. The figures
of the drawn block are the rows of ``signoff run signoff/legwin.toml``
(README, Results), and the table below compares the high-gain rows that
moved by more than 0.2 dB with the run before the block (``.ci/run`` on the
core with the ESD diodes, codes 3, 1, 1 and 5). ss moved from code 1 to 2
in the sweep of ``make trim`` with the block drawn (tt 3 and ff 5 kept).
Every row holds at every corner. NF at 2.44 GHz at slow_hot, the thinnest
high-gain margin, moved from 4.21 to 4.22 dB.

.. list-table:: High-gain rows that moved by more than 0.2 dB, extracted core, before and with the low-gain block
   :header-rows: 1

   * - row (dB unless given)
     - tt, code 3
     - slow_cold, code 1 / 2
     - slow_hot, code 1 / 2
     - fast_cold, code 5
   * - S21 at 2.44 GHz
     - 18.68 / 18.09
     - 15.43 / 14.66
     - 16.17 / 15.46
     - 20.19 / 19.65
   * - S21 at 5.25 GHz
     - 18.25 / 17.12
     - 13.98 / 12.81
     - 15.55 / 14.51
     - 19.96 / 18.80
   * - worst S11, 2.40 to 2.48 GHz
     - -19.89 / -16.36
     - -12.91 / -10.94
     - -13.83 / -11.82
     - -22.59 / -21.24
   * - worst S11, 5.15 to 5.35 GHz
     - -17.97 / -20.40
     - -16.70 / -14.62
     - -20.17 / -17.04
     - -12.40 / -15.00
   * - two-tone transient, smaller band gain
     - 18.25 / 17.08
     - 14.00 / 12.78
     - 15.57 / 14.50
     - 19.93 / 18.73
   * - notch
     - 12.96 / 13.34
     -
     -
     -
   * - IIP3 at 2.44 GHz, model (dBm)
     - -9.07 / -8.53
     - -8.61 / -7.97
     - -10.57 / -9.95
     - -7.18 / -6.79
   * - IIP3 at 5.25 GHz, model (dBm)
     - -11.26 / -11.24
     - -12.00 / -12.44
     - -11.15 / -11.06
     - -11.46 / -11.39
   * - S21 at 2.44 GHz with en low
     - -27.41 / -29.12
     - -28.09 / -29.85
     - -28.23 / -30.01
     - -26.58 / -28.26
   * - S21 at 5.25 GHz with en low
     - -27.12 / -28.99
     - -27.44 / -29.09
     - -27.67 / -29.35
     - -26.60 / -28.50
   * - band gain balance
     - 0.43 / 0.98
     -
     -
     -

The S21 loss at 5.25 GHz comes from the off load shunt's capacitance on in2
(Failures and fixes, Off shunts in series with their resistors). The
isolation with en low is 1.7 to 1.9 dB better, and its cause was not run
down. IIP3 is input-referred, so the lower gain lifts it at 2.44 GHz, while
at 5.25 GHz at slow_cold the model reads 0.44 dB lower.

Spirals and the macro
---------------------

The four inductors are the kit's inductor2 spirals, drawn by
layout/spirals.py and placed by layout/legwin.py around the core, and
modelled from their geometry by the subcircuit ``inductor`` in
spice/spiral.spice (generated by scripts/spiral_model.py). Every row of
signoff/legwin.toml is judged on the extracted macro ``legwin``.

Spiral test cell
   Before the macro was drawn, one spiral (12 um, three turns, d = 204 um) went through
   ``signoff run`` in a test cell of its own (``make spiral_cell``, the
   configuration tests/cases/spiral_cell/spiral_cell.toml), which ends SIGNOFF PASS with its
   DRC, LVS and extraction. The kit's KLayout deck extracts the spiral as the
   device inductor, and scripts/pex.py cuts each spiral to its terminal stubs
   before Magic's capacitance extraction and puts the device back between the
   nets.

Spiral capacitance in the extracted netlist
   The first extracted test cell failed the extraction check: signoff counts
   only the C elements of the project's extracted netlist against Magic's
   capacitance, and with the spiral's crossing, oxide and substrate
   capacitance inside the model subcircuit the netlist held 11.23 fF against
   Magic's 113.9 fF. scripts/pex.py now writes those branches as elements
   of their own beside the spiral's line, which carries shunt=0, so the
   model's values count as extracted capacitance.

Least inner diameter of the PCell
   The PCell raises a d below its own least inner diameter without a
   message (105 um for 10 um turns and two turns, 177 um for three or more,
   203 um for 12 um turns and three or more). Every geometry of the plan's
   table lies below it (L3 with 4 turns of 12 um and an inner diameter of
   108 um would be drawn at 203 um), and the kit's LVS reads d back from the
   drawing, so such a schematic does not match. scripts/spiral_model.py
   refuses a d below the least one, and layout/spirals.py compares the drawn
   inner diameter with d. The spirals were sized from the model's design
   table (``python3 scripts/spiral_model.py table``) at 5 um spacing.

No published spiral measurement
   The spiral model's tests check the current-sheet expression against
   values worked by hand for one geometry, in Python and in ngspice
   (tests/test_spiral_model.py), and a garbled or missing geometry stops
   both. No published measurement of a spiral with its full geometry was at
   hand to the project, so the expression is not compared with a measured
   inductance, and its stated accuracy of a few percent is taken from the
   paper it comes from. That test is not written.

Spiral sizes
   The starting set (L3 10 um, 3 turns, 181 um; L4 8 um, 2 turns, 165 um;
   L1 8 um, 2 turns, 185 um; L2 6 um, 3 turns, 150 um) met every row of the
   S-parameter, noise and low-gain benches at every corner (signoff sim, no
   samples, extracted macro, codes 3, 2, 2 and 5), with the notch at
   10.37 dB at tt. L2 with 8 um turns and d = 151 um (2.95 nH, Q 7.1 at
   2.44 GHz against 5.7) raised the notch to 12.01 dB and moved no other row
   by more than 0.2 dB, and is kept. With it, ``signoff run signoff/legwin.toml``
   gave iip3_high of -13.72 dBm at slow_cold (code 1), 0.28 dB above its
   row, against -12.44 dBm with the lumped inductors (code 2). L4 at d = 155 um
   (1.45 nH against 1.56 nH) moves stage 2's gate resonance up and gave
   -13.01 dBm there, for 0.12 dB of S21 at 5.25 GHz (12.94 dB) and 0.2 dB
   of S11 in that band at fast_cold (-9.05 dB), and is kept (signoff sim, no
   samples, extracted macro, codes 3, 1, 1 and 5). L4 and L1 with 10 um turns as well
   raised S21 by 0.1 dB and lowered K in low gain at fast_cold from 1.56 to
   1.31, and were not kept. ``make trim`` with the spirals chose code 1 for
   ss (code 2 before), 3 for tt and 5 for ff.

NF at slow_hot
   NF at 2.44 GHz at slow_hot reads 4.11 dB (code 1) against 4.22 dB with
   the lumped inductors. Three runs on the extracted macro (noise bench,
   signoff sim, no samples, codes 3, 2, 2 and 5) bound what L3 can give.
   With L3 widened to 12 um, whose least inner diameter makes it 4.02 nH
   (Q 9.9), NF fell to 4.05 dB, but S11 in the 5.2 GHz band reached -5.05 dB
   at fast_cold and -6.23 dB in low gain at tt. With L3's metal resistance
   scaled to a thousandth in a copy of the model, NF read 3.89 dB, so L3's
   loss costs only 0.22 dB there. Reaching 4.0 dB would need L3's
   resistance about halved at the same inductance, which takes two turns of
   14 um or more on an inner diameter of about 360 um (keep-out 488 um
   against 321 um). That is kept open with its best figure, 4.11 dB.

Macro area
   The macro measures 780.5 by 817.2 um (0.638 mm²). The four keep-outs are
   321, 267, 287 and 279 um across, and together with the 5 um gaps and the
   core's 199 um they set the height. The width follows from L4, which must
   sit on in2 and gate2 in the middle of the core's lower edge, with L1 beside
   it. 0.5 mm² would need every spiral about 15% smaller across, which costs
   Q and moves NF the wrong way (preceding note), so the macro stays at
   0.638 mm².

A fault that moves the model's IIP3
   The model's IIP3 rows proved hard to move with a slip in a stage. Each
   candidate below was applied to the schematic and the layout script alike,
   built with ``make gds`` and run through the model bench at every corner
   (signoff sim, no samples, extracted macro). The first three ran with L2 of
   6 um and codes 3, 2, 2 and 5, the rest with the present spirals and codes
   3, 1, 1 and 5. The figures are the worst corner of iip3_low and
   iip3_high, against -12 and -14 dBm.

   .. list-table::
      :header-rows: 1

      * - slip
        - iip3_low
        - iip3_high
        - result
      * - R1 entered with rb1's width, 0.5 um (four times its 320 ohm)
        - -10.59 dBm
        - -12.56 dBm
        - missed (S11 and K fail instead)
      * - R2 entered with rb1's width, 0.5 um (about 1 kohm)
        - -9.77 dBm
        - -13.64 dBm
        - missed
      * - R2 entered with rb2's size (about 10 kohm)
        - -7.90 dBm
        - -13.76 dBm
        - missed
      * - M1 at twice its width
        - -10.71 dBm
        - -10.42 dBm
        - missed
      * - each M3 device at the stage's total width, 108 um
        - none
        - none
        - the model bench stops, as the fitted gain never compresses by
          1 dB up to 0 dBm
      * - the reference's mirror diode at 10 um in one finger
        - -5.22 dBm
        - -14.10 dBm
        - caught at slow_cold only
      * - L4 entered with L3's line
        - -9.94 dBm
        - -17.73 dBm
        - caught at every corner, from -15.11 dBm (slow_hot) to
          -17.73 dBm (fast_cold)

   No slip in a stage or the reference brought iip3_high below -14 dBm at
   more than one corner. A larger L4 pulls stage 2's gate resonance towards
   the upper band and raises the drive at gate2 in that band, where the
   model's cubic acts. The planted fault is L4 with L3's line
   (tests/faults/spiral_l4_copied_from_l3.patch).

Stage 2 fault on the macro
   On the extracted macro the stage 2 fault (M3 at twice its width) is
   caught again. In the faults check of ``signoff run signoff/legwin.toml``
   its model IIP3 at 5.25 GHz reads -13.19, -14.31, -12.51 and -13.70 dBm
   at tt, slow_cold, slow_hot and fast_cold (codes 3, 1, 1 and 6), against
   -11.66, -13.01, -11.23 and -12.06 dBm for the design, so it fails
   iip3_high at slow_cold alone, by 0.31 dB. The spirals lowered the
   design's own IIP3 at 5.25 GHz by 0.6 dB there, which is what brings the
   faulted figure under the row; the fault still moves the model by only
   1.3 to 1.6 dB. Its row on signoff/pending was removed, as signoff asks
   once nothing fails under it. The fault that moves the model by more is
   L4 with L3's line (preceding note).

Landings on the macro's DRC
   The first macro failed four rules of the kit's deck, all at the core's
   spiral landings. The rfout riser to L2 and the rfout drop to L1 overlapped
   by 0.7 um on Metal5, and their two TopVia1 arrays broke TV1.b; gate1's
   landing overlapped the low-gain row's gate1 stack, and two TopVia2 arrays
   broke TV2.a and TV2.b; the in2 landing's TopMetal1 ran along the whole
   in2 drop, 0.5 um from gate2's feed line (TM1.b). Touching landings now
   share one via stack, and the in2 landing takes TopMetal1 only under L4's
   terminal, joined to the drop on TopMetal2.
   With L4 at d = 155 um its keep-out shrank by 10 um, L1 followed it
   5 um to the left, and the core's extraction found rfout shorted to vss:
   the stack of L1's vss drop crosses the vss bus on Metal5 and landed on
   the Metal5 riser from rfout's diodes. L1's landings now keep 1 um clear
   of that riser, which the layout script computes.

ESD probes of the single-tone deck on the macro
   The first ``signoff run`` of the macro gave no low-gain compression
   figure at any corner: ngspice found no vector for the ESD diode currents
   of benches/common/singletone.spice. signoff maps a node path such as
   xlna.xcore.xbank.drain0 to the extracted macro's flat name, but not a
   device parameter path, and on the macro the diodes are xcore_xesdin_vss
   and its siblings. The deck now saves both names and takes the flat ones
   when the run has a node that only the extracted macro has (L3's
   substrate branch node xl3_sub_p), so that no missing vector is ever read.
   The low-gain compression bench at tt then reads 0.53 dB on the extracted
   macro and 0.47 dB on the schematic (signoff sim, code 3).

Block benches with the spirals
   In the rerun of ``make crossings`` the loaded-amplifier block bench
   failed at all 13 crossings, because it included spice/legwin.spice,
   which now holds the spirals, and the block runner gives no spiral model.
   Its constants assume the lumped L3 and L4, so it now includes
   spice/legwin_lumped.spice, as the gate-input block bench already did in
   effect.

Start-up ramp of the lumped record
   In ``make lumped`` the 1 ms start-up ramp of the core with the lumped
   inductors stopped at slow_cold (code 1) with "timestep too small" at
   0.54 ms, node out2, so startup_slow has no lumped figure at any corner of
   that record. The same bench passes at every corner on the extracted
   macro, and it passed on the lumped form with code 2 in the earlier
   release. The cause was not looked into, because the lumped form is a
   record and no row is judged on it; it stays as a recorded failure.

Substrate ties beside the spirals
   ptap1 strips lie in the 5 um gap between the core and each spiral's
   keep-out, broken 3 um short of every feed line, on one Metal1 line along
   each gap and one down the core's right side into the vss bus. The line is
   a tree and every strip lies on one side of a spiral, so no tie closes a
   turn around one.

CI time
-------

The extracted core holds 344 MOS instances against 28 in the schematic,
because every RF finger is a device, so the transients set the CI time.
``.ci/run`` prints its wall time and its CPU time, the user and system time
of the script and every process it waited for. Before the benches below were
shortened, ``.ci/run`` on a clean clone with an empty HOME passed in 2,255 s
with 237.7 CPU-minutes on 8 cores, and in 5,584 s with 176 CPU-minutes on
two cores of the same machine (``taskset -c 6,7``). CPU time read on 8 cores
runs higher, because the runs share the machine.

Each bench was cut without easing a row: every row keeps its corners, the
mismatch rows their 30 samples and every fault its row. The CPU times below
are of one ``signoff sim signoff/legwin.toml BENCH --corner tt --samples 0``
run on the extracted core at tt, code 3, while few other runs shared the
machine (user and system time of signoff and its children).

.. list-table:: CPU time of one bench run at tt, code 3, extracted core
   :header-rows: 1

   * - bench
     - change
     - before
     - after
     - runs in CI
   * - function
     - 150 ns read over 100 ns after 50 ns, now 28 ns: 8 ns of settling and a
       20 ns Hann window read at each tone's own frequency
     - 549 s
     - 124 s
     - 4
   * - startup_slow
     - step limit 30 ns, now 1 us
     - 388 s
     - 25 to 31 s
     - 4
   * - startup
     - step limit 1 ns, now 5 ns
     - 58 s
     - 19.5 s
     - 4
   * - startup_held
     - step limit 1 ns, now 5 ns
     - 51 s
     - 19.5 s
     - 4, and 4 for the start-up fault
   * - model
     - single tones of four steps with 4 ns windows, now three steps with
       2 ns windows
     - 333 s
     - 226 s
     - 4, and 4 for the stage 2 fault
   * - sparam
     - none
     - 13.5 s
     - 13.5 s
     - 4, 30 mismatch samples, 4 for the bank fault and 4 for the drawn core
   * - noise
     - none
     - 9.4 s
     - 9.4 s
     - 4

After the cuts ``signoff run signoff/legwin.toml`` on a clean clone with an
empty HOME took 525 s of wall time (295 s for the rows, 229 s for the faults)
and 3,121 s of CPU time on 8 cores, and ended SIGNOFF PASS with 26 of 26
rows met and 3 of 3 faults caught. ``make`` on a clean clone, which builds
the GDS and runs the seven benches at tt side by side in one ``signoff sim``
call, took 125 s of wall time and 398 s of CPU time. The transistor
two-tones, the crossings and longer mismatch runs are make targets outside
CI. ``make linearity`` took 86 minutes with three simulations at once, of
which the 5.25 GHz single tone at fast_hot_low alone took 31 minutes (its
first run was stopped by the 30-minute limit, which scripts/linearity.py now
raises to 90 minutes for that bench).

Function bench
   The two tones are 2.81 GHz apart. A 20 ns Hann window has a main lobe of
   +-100 MHz, so each tone lies 56 window bins from the other, where the
   Hann sidelobes are more than 100 dB down, and the reducer reads each tone
   by a DFT at its own frequency, so the window need not hold whole periods
   of either. The reducer refuses a window that puts the tones fewer than
   40 bins apart, so no window shorter than 14.2 ns is read. The run starts
   at the operating point with the tones switched on at 0 s, so the settling
   is that of the RF network and the coupling capacitors' charge. The old
   150 ns deck was run again at slow_cold, code 1 (``signoff sim
   signoff/legwin.toml function --corner slow_cold``, 939 s of CPU time), and
   its file read with Hann windows of 15, 20, 30, 50 and 100 ns starting from
   2 to 130 ns gives 15.4549 to 15.4618 dB at 2.44 GHz and 13.7629 to
   13.7709 dB at 5.25 GHz, 0.008 dB from end to end, drifting slowly down
   as the start moves later. The 8 ns start and 20 ns window give 15.4603
   and 13.7695 dB, the figures of the 28 ns deck, and the old reducer's
   rectangular 100 ns window after 50 ns gave 15.4560 and 13.7641 dB.

   .. list-table:: Function bench band gains, extracted core, before and after
      :header-rows: 1

      * - corner
        - before, 2.44 / 5.25 GHz
        - after, 2.44 / 5.25 GHz
      * - tt, code 3
        - 18.7295 / 17.9594 dB
        - 18.7327 / 17.9620 dB
      * - slow_cold, code 1
        - 15.4560 / 13.7641 dB
        - 15.4603 / 13.7695 dB
      * - slow_hot, code 1
        - lower 15.33 dB
        - 16.2029 / 15.3265 dB
      * - fast_cold, code 6
        - lower 19.67 dB
        - 20.2177 / 19.6768 dB

   The before figures at tt and slow_cold are from ``signoff sim`` runs of
   the old deck at one corner, and those at slow_hot and fast_cold are the
   rounded lower gains of the README table made by the whole signoff run
   before the change. The after figures are from the whole ``signoff run``
   above. Every figure moved by less than 0.01 dB, against the 0.1 dB that
   the change may cost.

Slow start-up ramp
   The 1 ms ramp took 33,476 steps, all but a few at the 30 ns limit
   (1 ms / 30 ns is 33,333): the circuit follows a ramp of 1.2 mV a
   microsecond quasi-statically, so the step limit alone set the cost. With a
   1 us limit the run takes 1,201 steps, of which about 140 are spent at the
   reference's start-up (near 0.54 ms and 0.58 V at slow_cold, code 1), where
   the truncation error shortens the step down to 12 ps. The earlier losses of
   the time step were at that same event: on the first-cut schematic (slow_cold,
   code 4, gear) a 100 ns and a 1 us limit both stopped with a time step too
   small between 0.5394 and 0.5398 ms (at out1 and at the gate of the
   reference's mn3), while
   30 ns and 300 ns finished, so the loss depends on where a step lands on the
   start-up and not on the limit's size. With 1 us the run finishes at every
   corner on the extracted core and on the schematic and ends at the running
   operating point (0.0005 mV and 0.0003% or less). A lost step stops the run,
   and a stopped run fails its rows; it is never read as a pass.

Start-up benches
   The 100 ns ramp and the held start-up ran with a 1 ns step limit over
   3 us. The ramp's settling time is read to the step limit, and the held
   run's row is its end state. With 5 ns the settling times move by 0.6 to
   2.5 ns against a limit of 1000 ns, and the end states do not move. A
   10 ns limit gave 168.3 and 226.5 ns at tt and slow_hot, 2.8 and 0.8 ns
   from the 1 ns figures. 5 ns was kept, so that the figure is read to a
   step half that of the 10 ns run.

   .. list-table:: Start-up rows before (1 ns limit) and after (5 ns), extracted core
      :header-rows: 1

      * - corner
        - settling before
        - settling after
        - end state, every start-up run, before and after
      * - tt, code 3
        - 165.4 ns
        - 164.3 ns
        - 0.0005 mV, 0.0003%
      * - slow_cold, code 1
        - 219.6 ns
        - 220.2 ns
        - 0.0004 mV, 0.0001%
      * - slow_hot, code 1
        - 225.7 ns
        - 228.2 ns
        - 0.0004 mV, 0%
      * - fast_cold, code 6
        - 103.7 ns
        - 102.9 ns
        - 0.0005 mV, 0.0002%

   The power at tt, code 3, read from the 100 ns ramp run, is 13.60 mW before
   and after.

Model bench
   The transistor single tones held four steps (-36, -28, -24 and -21 dBm)
   with 4 ns windows, and now hold three (-36, -26 and -21 dBm) with 2 ns
   windows: 2,498 and 5,570 time points at 2.44 and 5.25 GHz against 4,610
   and 9,986 before. The AC grid and the model's own runs are unchanged. Each model
   figure moved by 0.15 dB or less, all of them upwards, against the 0.2 dB
   allowed. The fitted compression of each band at tt, code 3, moved by
   0.05 dB as an intercept (\|k\| of 74.9 to 74.0 and 105.4 to 104.1 /V² at
   2.44 and 5.25 GHz), and each fitted a3 by less than 0.2 dB as 10 log10
   of its ratio (the before figures are rounded to 0.1 /V² at corners other
   than tt).

   .. list-table:: Model rows before (four steps) and after (three), extracted core
      :header-rows: 1

      * - corner
        - IIP3 2.44 GHz
        - IIP3 5.25 GHz
        - P1dB 2.44 GHz
        - P1dB 5.25 GHz
        - a3 gate2, pgate (1/V²)
      * - tt, code 3
        - -9.19 / -9.13 dBm
        - -11.26 / -11.19 dBm
        - -18.47 / -18.42 dBm
        - -20.29 / -20.24 dBm
        - 8.4, -7.5 / 8.3, -7.4
      * - slow_cold, code 1
        - -8.78 / -8.63 dBm
        - -12.16 / -12.02 dBm
        - -18.04 / -17.91 dBm
        - -21.00 / -20.89 dBm
        - 19.1, -39.7 / 18.5, -38.6
      * - slow_hot, code 1
        - -10.70 / -10.61 dBm
        - -11.17 / -11.05 dBm
        - -19.82 / -19.75 dBm
        - -20.20 / -20.08 dBm
        - 8.8, 8.6 / 8.5, 8.9
      * - fast_cold, code 6
        - -7.39 / -7.26 dBm
        - -11.47 / -11.37 dBm
        - -16.76 / -16.65 dBm
        - -20.45 / -20.37 dBm
        - 8.2, -20.3 / 8.1, -20.1

   The S21 error stays 0.017 dB at tt and 0.021 to 0.022 dB at the other
   corners. The shift is upward because fewer and shorter windows fit a
   slightly smaller compression, so the model now lies up to 0.03 dB above
   the transistor two-tone at 5.25 GHz at slow_hot (section Verilog-A model).
   Other forms were run at tt and rejected; the differences are against the
   four-step fit:

   * 32 samples a period: IIP3 at 5.25 GHz fell 0.195 dB and the imaginary
     part of the 5.25 GHz compression turned from +23 to -1.7 /V², a phase
     error of the coarser time grid.
   * four steps, windows of 1.2, 1.2 and 2 ns: IIP3 up 0.08 to 0.09 dB, but
     the pgate a3 moved 0.19 dB.
   * four steps, windows of 1.2, 2 and 2 ns: the pgate a3 moved 0.24 dB.
   * three steps with the old timing: IIP3 up 0.055 dB, at less saving.
   * three steps, windows of 1.2, 1.2 and 2 ns: IIP3 up 0.14 dB and the
     gate2 a3 moved 0.23 dB.

Enable benches
   The enable bench took 29.6 s and the isolation bench 8.4 s of CPU time in
   one ``signoff sim`` at tt, code 3, on the extracted core, with one other
   simulation on the machine. CI runs both at the four corners and the
   enable bench again at the four corners of the enable fault, so the two
   add about 5 CPU-minutes to CI.

Whole CI
   After the cuts ``.ci/run`` on a clean clone with an empty HOME took 566 s
   of wall time and 3,230 s (53.8 minutes) of CPU time on 8 cores, against
   2,255 s and 237.7 CPU-minutes before. On two cores (``taskset -c 0,1 bash
   .ci/run``, clean clone, empty HOME) it took 1,753 s (29 minutes) with
   3,151 s of CPU time, against 5,584 s before and inside the 55 minutes
   aimed at. Both runs passed 204 tests, ended SIGNOFF PASS on both
   configurations (26 of 26 rows and 3 of 3 faults of the whole amplifier,
   2 of 2 rows and 1 of 1 fault of the drawn core), and printed an empty
   signoff/pending. That left about 125
   CPU-minutes below the 180 budgeted for CI with the benches of the enable,
   ESD and low-gain modes.

Whole CI with the enable
   With the enable and isolation benches and the enable fault, ``.ci/run``
   on a clean clone with an empty HOME took 1,105 s of wall time and 4,650 s
   (77.5 minutes) of CPU time on 8 cores. Three simulations of another
   record and up to two more shared the machine through the run (load 5 to
   12), so both figures read high against the quiet 566 s and 53.8
   CPU-minutes before. It passed 234 tests, ended SIGNOFF PASS on both
   configurations (31 of 31 rows and 4 of 4 faults of the whole amplifier,
   2 of 2 rows and 1 of 1 fault of the drawn core) and printed an empty
   signoff/pending. ``make`` on a clean clone took 194 s of wall time and
   599 s of CPU time under the same load. The two-core figure was not
   measured again.

Whole CI with the ESD diodes
   The diodes add no bench. ``make gds`` now runs ``make pex`` too (about
   8 s of CPU time, a Magic extraction through ``signoff extract``), and
   ``make test`` runs ``make lef`` (about 1 s). Every fault builds with
   ``make gds``, so the extraction runs six more times. ``.ci/run`` on a clean clone with an empty HOME took 833 s of
   wall time and 4,067 s (67.8 minutes) of CPU time on 8 cores, while one
   other simulation shared the machine. It passed 288 tests, ended SIGNOFF
   PASS on both configurations (31 of 31 rows and 4 of 4 faults of the whole
   amplifier; 2 of 2 rows, 1 of 1 fault and the LEF check of the drawn core)
   and printed an empty signoff/pending. A second run on a clean clone, with
   the shared test table reader and no other simulation on the machine,
   passed the same way in 827 s of wall time with 4,593 s (76.6 minutes) of
   CPU time, so the CPU time of one run varies by about a tenth. With the
   extraction moved into ``make gds`` a third clean-clone run on the quiet
   machine passed the same way in 730 s with 3,939 s (65.7 minutes) of CPU
   time. That leaves about 100 CPU-minutes of the 180 budgeted for CI with
   the benches of the low-gain mode still to come. The two-core time was
   not measured again.

Whole CI with the low-gain mode
   The mode adds five benches to ``signoff run signoff/legwin.toml`` and one
   fault. In the whole run their ngspice runs at the four corners spanned
   15.7 minutes for the compression at 5.25 GHz, 8.7 for the compression at
   2.44 GHz, 2.8 for the mode change, 1.7 for low_gain (two S-parameter runs
   a corner) and 0.3 for the low-gain noise, read from the times of their
   run folders while other simulations shared the machine. The fault adds
   one ``make gds`` and the low_gain bench at the four corners.
   ``.ci/run`` on a clean clone with an empty HOME took 1,315 s of wall time
   and 4,485 s (74.8 minutes) of CPU time on 8 cores, while ``make
   linearity`` ran five simulations beside it, so the wall time is longer
   than on a quiet machine. It passed 361 tests, ended SIGNOFF OPEN on
   signoff/legwin.toml (43 of 43 rows, 4 of 5 faults, the stage 2 fault
   listed on signoff/pending) and SIGNOFF PASS on signoff/legwin_core.toml
   (2 of 2 rows, 1 of 1 fault and the LEF check). That is inside the 180
   CPU-minutes budgeted for CI. The two-core time was not measured again; at
   the CPU time above it should be about 40 minutes, an estimate and not a
   run.

Whole CI with the macro
   The macro adds a configuration of its own, signoff/legwin_macro.toml
   (DRC, LVS by the kit's KLayout deck, extraction, LEF and one sparam run
   at the four corners, about 2 CPU-minutes), and two faults to
   signoff/legwin.toml: the copied L2 line (a ``make gds`` and the sparam
   bench at the four corners) and the copied L4 line (a ``make gds`` and the
   model bench at the four corners, about 24 CPU-minutes). The bench of
   signoff/legwin_core.toml, benches/core/sparam.sp, is the sparam bench
   with the lumped inductors and costs what the core's bench did. Every bench now
   simulates the extracted macro, whose spirals add their ladders and
   branches to the netlist. ``make test`` runs the three configurations
   side by side. ``.ci/run`` on a clean clone with an empty HOME took 1,368 s
   of wall time and 7,751 s (129 minutes) of CPU time on 8 cores, with no
   other simulation on the machine. It passed 449 tests and ended SIGNOFF
   PASS on all three configurations (43 of 43 rows and 7 of 7 faults of the
   whole amplifier in 709 and 613 s; the drawn core and the macro) and
   printed an empty signoff/pending. The CPU time is well above the 75
   minutes of the core with lumped inductors. The final commit (comments,
   fault patch context and the records' scripts changed) passed the same
   way in 1,853 s of wall time and 8,527 s of CPU time on six cores
   (``taskset -c 2-7``), while a two-core rehearsal of the commit before it
   ran on the other two. The two-core rehearsal
   (``taskset -c 0,1``, clean clone, empty HOME) passed the same way in
   4,255 s (71 minutes) of wall time with 8,301 s of CPU time, inside CI's
   120 minutes, with the whole amplifier's rows in 2,512 s and its faults in
   1,695 s.

Failures and fixes
------------------

S-parameter measures in ngspice
   A ``meas`` on the complex vectors of an ``.sp`` analysis crashed ngspice
   45. The sparam bench writes the S-parameters with ``wrdata`` and the
   figures are reduced in Python.

Finger count of the kit's MOS models
   The kit's MOS subcircuits select their layout by ``.if`` on ``ng``, which
   fails when ``ng`` is an expression. Every device gives ``ng`` as a number.

Noise figure of the first stage
   The first cut had M1 as a single device and gave NF of 5.26 and 6.04 dB at
   2.44 and 5.25 GHz in the noise run at tt, code 4, over both limits. A
   ``.noise`` breakdown put 30% of the output noise in M1's gate resistance
   and most of the rest in its substrate network, whose resistance in the
   kit's RF model grows with the finger count over the width. More fingers of
   the same total width made it worse (NF 5.53 dB at 2.44 GHz with 140
   fingers). M1 became four parallel devices of 14 fingers of 2.5 um, and M2,
   M3 and M4 were split alike. NF fell to 3.73 and 3.92 dB in the same run.

Gate peaking after the split
   Splitting the devices removed much of the gate damping. With L3 of 3 nH and
   L4 of 2.5 nH, the sparam run at tt, code 4, gave K of 0.88 at 6.65 GHz,
   where the stage 2 gate resonance sat at 6.2 GHz. L4 was cut to 1.2 nH,
   which puts the stage 2 gate resonance at 8.47 GHz, with L3 kept at 3 nH
   (6.26 GHz). K rose to 2.13 in the same run. The first cut then moved the
   resonances to 6.04 and 7.75 GHz (L3 3.25 nH, L4 1.5 nH), with K above 1.9
   at every corner on the schematic, before the retune for extraction.

Output network ratio and loss
   The ratio L1 = 1.06 L2 of the lumped network put f1 near 2.0 GHz, because
   the pad, CCout's bottom plate and the switches' off capacitance load rfout.
   L1 is 0.6 L2 (1.72 and 2.88 nH). In the output network block run at tt,
   code 4, the network loses about 2.2 dB at 2.44 GHz against 1.3 dB in the
   plan, which the stages' gain covers.

Trim pin loss
   Behind the 1 kohm pin drive, an off switch's gate lets its gate-drain
   capacitance dissipate at 3.5 GHz and filled the notch by 0.3 dB in the
   output network block run at tt, code 4. Each trim pin is decoupled to vss
   inside the bank.

Slow supply ramp at slow_cold
   The startup_slow run at slow_cold, code 4, stopped with a time step too
   small near 0.58 V of supply, on out1, with gear integration and a 100 ns
   step limit. A run with trapezoidal integration and one with a 10 ns limit
   both finished and agree within 0.1 mV, and neither shows ringing near that
   point, so the failure was the integration and not the circuit. The slow
   ramp bench then used a 10 ns limit.

Slow supply ramp on the extracted core
   With the 10 ns limit the startup_slow run took more than 20 minutes a
   corner on the extracted core, and two corners were ended before they
   finished. Trapezoidal integration with a 100 ns limit stopped with a time
   step too small at 0.54 ms (slow_cold, code 1, node trim2). Gear with a
   30 ns limit finishes in about 6.5 minutes a corner and ends at the
   running operating point (0.0004 mV at slow_cold), so the bench used it.
   Both losses were at the reference's start-up, and the bench now runs
   with a 1 us limit in about half a minute a corner (section CI time).

Held start-up on the extracted core
   The held start-up bench set ``.ic`` on the reference's inner nets by their
   schematic names (xreference.nbias), which the flat extracted netlist
   spells xreference_nbias, and every run stopped with an .ic syntax error.
   nbias and pbias are now ports of the reference and nets of the core, so
   one name reaches them on both netlists.

Faults without a build
   The first extracted run left both circuit faults uncaught, because their
   entries had no build key and the copy's GDS kept the fixed capacitor and
   ms1. Both entries now rebuild the GDS with ``make gds``, and their patches
   change the schematic and the layout script together.

Supply impedance
   The benches feed the supply through 1 nH and 0.5 ohm, the largest supply
   impedance that the port table allows. In the sparam run at tt, code 3, with
   L3 of 3 nH and L4 of 1.2 nH and the decoupling resistor at about 13 ohm,
   S21 at 2.44 GHz was 0.9 dB above and S11 in the lower band 7.5 dB below
   their values on an ideal supply. Without any decoupling on the same supply,
   K was 1.55 against 2.79 on an ideal supply. The decoupling resistor is now
   about 3 ohm, which still damps the 1 nH route against the 20 pF of
   decoupling (Q near 2), and S21 at 2.44 GHz is within 0.1 dB of its value on
   an ideal supply. S11 in the lower band is then 6 dB higher than with 13
   ohm, at -13.7 dB.

Bias current at slow_cold
   The reference is a constant-gm loop, so its current follows the mobility
   and the resistor. In the reference block run, which has no bank, the PMOS
   diode current falls from 198 uA at tt to 115 uA at slow_cold (58%). In the
   first cut S21 at 5.25 GHz kept only 1.6 dB of margin at slow_cold, code 4,
   on the schematic with wire loads. After the retune for extraction it keeps
   3.76 dB there on the extracted core (code 1).

Trim choice
   The first trim sweep chose the code with the largest worst margin over
   every sparam row. The delta row had the smallest margin at every code, so
   every corner tied and took code 3. K and delta move by less than
   0.001 over the eight codes, so the sweep now weighs only the rows that the
   bank moves (S21 in both bands, the notch and S11 in both bands), with the
   notch counted at every corner.

Reference bench readout
   The reference block bench printed half the diode current as the current
   per finger, although the diode has one finger of 5 um, so it showed 99 uA
   where 198 uA flows. It now prints the whole diode current, and its stage
   stand-ins follow the split stage sizes.

Finger-by-finger form without post-layout parameters
   The first form split every RF finger into a device of its own but kept
   the kit's pre-layout parameters. Retuned on it (L3 3.6 nH, L4 2.2 nH),
   the first extracted stage 1 put in its place gave S11 at 5.35 GHz of
   -7.09 dB at slow_cold, code 2, against -17.5 dB in the form, with 61 fF
   less gate capacitance at gate1 (gate input run). The extraction writes
   pre_layout=0, which removes the overlap and fringe capacitance that the
   extraction draws as wiring. The form now sets pre_layout=0, and the
   design was retuned on it.

Gate peak readout
   After the first retune the loaded amplifier bench lost its peak
   frequencies at tt, because ``meas ... when transfer=top`` found no
   crossing at the maximum itself. The bench now reads them with
   ``max_at``.

Via arrays
   The first via stack spaced its vias 0.22 um apart, and the first drawn
   stage 1 had over 1,700 DRC errors, because Via1 to Via4 arrays larger
   than 3 by 3 need 0.29 um (V1.b1 to V4.b1). Every array now takes
   0.29 um.

Placement by whole numbers
   A placement written as ``pya.DTrans(30, 0)`` put the cell at the origin,
   because two integers are read as a rotation code and a mirror flag. The
   shift is now given as a ``pya.DVector``.

Overlapping PCells
   A draft of a stage with two overlapping PCells kept Magic's extraction
   busy for more than 15 minutes before it was stopped. DRC (about 6 s a
   block) is run before LVS on every block.

Stepped envelope without holds
   The first stepped single tone of the model bench wrote its envelope PWL
   with a point at the end of each ramp only, so the amplitude kept rising
   through every window. At tt, code 3, on the extracted core the -36 dBm
   step read 18.50 dB of gain against 18.73 dB in a run with a held level,
   and the compression did not rise with the level. The envelope now has a
   point at the end of each window too.

Rounded sample times
   wrdata writes nine significant digits, so the median step of a linearized
   5.25 GHz run came out 2e-6 too large, and the first single-tone reducer
   found its 4 ns windows 0.001 of a step short of a whole number of steps
   and failed. The reducer now takes the mean step over the whole run.

Whole periods in rounded windows
   The single-tone reducer first required each window to span a whole
   number of periods within 1e-6 of a period. The window times that the
   decks write carry nine significant digits, so late windows of a valid
   run missed that bound and the file was refused. The bound is now 1e-4 of
   a period, which moves a phasor by about 1e-5.

Single tone at 5.25 GHz past the time limit
   The first ``make linearity`` run stopped the 5.25 GHz single tone at
   fast_hot_low (code 6, extracted) at signoff's 30-minute limit, because
   its 154 ns at 80 samples a period hold about 85,000 time points and the
   large steps cut the time step. scripts/linearity.py now gives that bench
   90 minutes, and the rerun finished in 31 minutes.

CPU time from ngspice
   ``rusage cputime`` in the control block of a batch run printed nothing,
   so the model bench read no CPU time for its two-tones. The bench and
   scripts/twotone_cpu.py now take the CPU time of each ngspice process from
   the operating system (user and system time of the finished child).

Size tables out of step
   When R2 was shortened in spice/stage2.spice, stage 2 failed LVS until
   the size table of layout/stage2.py followed. Each layout script keeps its
   device sizes in one table at its top, and every size change edits the
   schematic and that table together.

Typical table from signoff's wording
   ``make`` on a clean clone ran its six typical benches one after another
   for 29 minutes and then stopped with "results_table: the logs hold no
   row", because its table script matched the words that signoff prints for
   a schematic run ("met on the schematic:"), and signoff prints "met:" for
   the drawn core. The script is gone: ``make`` now runs the seven benches
   side by side in one ``signoff sim`` call and prints the table that signoff
   writes for that call, headed by the one trim code that every run log
   states, in 125 s on a clean clone.

Single tones at 32 samples a period
   Halving the model bench's time grid to 32 samples a period lowered the
   fitted IIP3 at 5.25 GHz by 0.195 dB at tt, code 3, and turned the
   imaginary part of that band's compression from +23 to -1.7 /V², a phase
   error of the coarser grid. The bench keeps 64 samples a period and saves
   its time with fewer and shorter windows (section CI time).

Fault builds side by side
   ``signoff run signoff/legwin.toml`` builds each fault's copy with
   ``make gds``, and the copies build at once. The kit's PCell library
   writes each preprocessed module to the temporary folder and deletes it
   after loading, so two KLayout runs sharing /tmp delete each other's
   files: a build then stops with "SG13_dev has no PCell cmim" after a
   FileNotFoundError for via_stack_code, and the faults check fails by
   chance. Each KLayout run of the Makefile (``make gds`` and ``make png``)
   now sets TMPDIR to a folder of its own inside the build folder. Six clean
   clones built ``make gds`` at once, each round with a fresh empty HOME and
   no TMPDIR: with the Makefile before the change 14 of 156 builds failed in
   26 rounds (0 of 24 in the first four rounds, 11 of 96 in sixteen, 3 of 36
   in six), every failure with that message; with the change 96 of 96 built
   in sixteen rounds.

Lumped inductor named as a kit device
   spice/inductor.spice named its subcircuit inductor, a device name of the
   kit, so ``signoff run signoff/legwin_core.toml`` counted the four lumped
   inductors as kit devices missing from the layout ("decks with kit devices
   that are in no layout: sparam (4)"). The subcircuit is now
   lumped_inductor, and the note is gone from the run.

Tap strap short of its Metal1
   The first drawn pull-up switch in the trim bank had a 4 um ntap whose
   Metal1 starts 0.17 um inside its Activ, so the vdd strap drawn to the
   Activ edge stopped 0.12 um short of the Metal1. DRC reported one M1.b
   error and LVS a floating well. The strap now runs into the tap's Metal1.

Pull-up switch drop
   The pull-up switch's comment first gave a drop of about 20 mV at code 7,
   an estimate by hand. The schematic operating point at code 7 gave 29.6 to
   41.5 mV over the four corners, and the comment now says about 40 mV.

Sleep window against the rise of en
   The first enable bench slept for 2.2 us, so the 200 ns sleep window from
   2 us after en fell ended on the rising edge of en and took in the first
   of the wake-up current. The long sleep is now 2.25 us, and the window
   ends 50 ns before en rises.

Wake-up gain past the time limit
   The first ``make enable_records`` run stopped the gain through the
   wake-up at tt (extracted core, code 3) at signoff's 30-minute limit, after
   25.5 minutes of CPU time. The 500 ns run with a 5 ps step limit takes at
   least 100,000 steps on the extracted core.
   scripts/enable_records.py now gives that bench 90 minutes, and the next
   run finished it in 40.8 minutes.

Magic and the kit's ESD diodes
   The first ``signoff run signoff/legwin_core.toml`` with the diodes drawn
   failed the pex check and every row, with "Magic can't extract the
   diodevdd_2kv, diodevss_2kv of legwin_core". LVS passed in the kit's
   KLayout deck. ``make pex`` now writes the netlist that both
   configurations name as extracted: scripts/pex.py cuts each diode
   cell of a copy of the GDS down to its metal, has ``signoff extract`` run
   Magic on it against the schematic without the diodes, and puts the four
   diode lines back. ``make gds`` runs ``make pex`` after the layout
   script, so each fault copy that it builds is extracted again.

Block runs without the diode library
   With the ESD diodes in the core, ``scripts/run_block.py tt
   benches/blocks/amplifier.sp`` stopped with "unknown subckt diodevss_2kv",
   because the corner library it writes named the kit's MOS, resistor and
   capacitor sections only. It now names the diode section of the corner's
   process too, and the amplifier block run at tt finishes.

High-gain loss of the first drawn low-gain block
   With the low-gain block drawn in a row above the vdd bus, the extracted
   core lost more high-gain S21 than the finger-by-finger form had shown.
   The sparam run with low_gain low gave 18.13 / 16.74 dB at tt (code 3) and
   14.70 / 12.31 dB at slow_cold (code 1), against 18.68 / 18.25 and
   15.43 / 13.98 dB before the mode (2.44 / 5.25 GHz), and NF at 5.25 GHz at
   tt rose from 3.06 to 3.46 dB. On the form the loss was 0.23 to 0.30 and
   0.41 to 0.51 dB. In low gain S11 in the 5.2 GHz band read -7.58 dB at tt
   and -7.55 dB at slow_cold. L3 of 3.3 nH in place of 3.7 nH moved S21 at
   5.25 GHz at slow_cold by -0.02 dB, so the loss does not come from gate1's
   tuning. The extraction puts 62 fF on the load switch drain against about
   45 fF of switch, and the in2 and gate1 risers now run 87 um further to the
   new top edge. With each shunt's resistor moved from its node to vss in a
   copy of the schematic and of the extracted netlist (sparam, slow_cold,
   code 1), S21 at 5.25 GHz came back from 12.31 to 13.19 dB without the
   load shunt and to 12.83 dB without the gate shunt, so the off shunts'
   own parasitics (the MIM bottom plates, the wide rppd heads and the
   switches) cost about 0.9 and 0.5 dB there and the longer routes the rest.
   This cut is not kept as it stands.

Off shunts in series with their resistors
   In the first cut each shunt ran resistor, capacitor, switch from its node
   to vss, so the bottom plate and the switch drain hung behind the resistor
   and loaded the node with loss. Each shunt now runs capacitor, switch,
   resistor, and the resistor is left in series with the small drain to
   source capacitance only. On the finger-by-finger form (sparam at
   slow_cold, code 1, no samples) S21 at 5.25 GHz reads 14.16 dB with the
   first order, 14.19 dB with the new one, 14.31 dB with the load switch cut
   from 80 to 48 um and rload widened to 11 ohm, and 14.40 dB with no shunt
   at all. The block was redrawn as a strip row with the capacitors as long
   strips (section Layout), 29.7 um tall in place of 85.2 um. Extracted, with
   L3 still at 3.7 nH, S21 read 18.22 / 17.07 dB at tt (code 3) and 14.82 /
   12.72 dB at slow_cold (code 1), and S11 in the 5.2 GHz band in low gain
   -7.51 dB at tt and -7.53 dB at fast_cold (code 5). The extraction puts
   90 fF of wiring on the load drain (60 fF of it the bottom plate to the
   substrate) and 35 fF more on in2, mostly the top plate's edges. With the
   load drain's wiring capacitors taken out of a copy of the netlist, S21 at
   slow_cold read 15.11 / 13.29 dB, so that capacitance costs 0.4 / 0.6 dB.
   It scales with the capacitor's area, and a smaller capacitor costs step
   at 2.44 GHz and low-gain K (next note), so the 8 pF is kept.

Gate peaking with the drawn gate shunt
   The drawn gate shunt puts about 75 fF on gate1 in high gain (22 fF of
   wiring, and the bottom plate and the switch through the 3 pF capacitor),
   against the 12 fF of switch that L3's 3.7 nH was tuned with. The
   extracted runs at tt (code 3) gave, for L3 of 3.7, 3.4 and 3.1 nH: S11 in
   the 5.2 GHz band in low gain -7.51, -8.55 and -9.98 dB, in high gain
   -13.69, -20.40 and -16.68 dB, and S21 18.22 / 17.07, 18.10 / 17.12 and
   17.98 / 16.90 dB. L3 is 3.4 nH. With it NF at 2.44 GHz at slow_hot
   (code 1) reads 4.22 dB against 4.21 dB before the mode.

Stage 2 fault with the low-gain block
   With the drawn low-gain block the stage 2 fault (M3 at twice its width)
   is no longer caught. In the faults check of ``signoff run
   signoff/legwin.toml`` the faulted core's model IIP3 at 5.25 GHz is
   -13.55, -13.72, -12.46 and -13.01 dBm at tt, slow_cold, slow_hot and
   fast_cold (codes 3, 2, 2 and 5), against -11.24, -12.44, -11.06 and
   -11.39 dBm for the design, so it moves by 1.3 to 2.3 dB but stays above
   the -14 dBm of iip3_high. Before the block it read -14.88 dBm at
   slow_cold. At code 1 the faulted slow_cold reads -13.74 dBm, so the trim
   change is not the cause. The faulted core has more gain than the design
   (S21 19.12 / 19.03 dB at tt, signoff sim, no samples) and its sparam
   rows at tt, slow_cold and fast_cold and noise rows at slow_hot hold. The
   fault stayed in as a listed miss on signoff/pending until the macro, on
   which it is caught again (Spirals and the macro, Stage 2 fault on the
   macro).

Load shunt and the low-gain K
   A load shunt made of its switch alone (no rload) lowers the low-gain K at
   fast_cold sharply as the switch widens. On the finger-by-finger form
   (low_gain bench, code 5) K was 1.34 with a 26 um switch and 0.63 with a
   34 um one, and 0.99 with a 48 um switch on a 9 ohm rload (with a 16 um
   gate switch on a 20 ohm rgate), against 1.37 for the first cut. A 26 um switch alone gives only 10.96 dB of step
   at 2.44 GHz at slow_hot (code 1), since the switch's resistance spreads
   over the corners more than rppd's. The load shunt is a 48 um switch and
   an 11 ohm rload (30 by 1 um), the larger switch for the step at slow_hot
   and rload for the spread: K 1.25 and step 12.41 dB on the form.

Bond wires at the macro's RF pads
   The spirals took most of the S11 margin in the 5.2 GHz band, so a series
   wire between a port and its pad moves the input match out of its row on
   the macro, where the earlier core with lumped Q = 10 inductors held it
   (Crossings, section Assembly). The sparam runs with an ideal inductor at
   each port (extracted macro, codes 3, 1, 1 and 6) are not kept as a
   record. No change of the circuit was made: the datasheet's section
   Assembly requires the RF pads at the die.

Inductance in vss
   L1, the C2 bank and stage 1's sources return to vss, so the output
   current flows back through any inductance between vss and the ground of
   the ports and the supply, into the input loop, and K falls below 1. The
   sparam runs with an inductor in vss (extracted macro, codes 3, 1, 1 and
   6) are not kept as a record. No change of the circuit was made: the
   datasheet's section Operating conditions requires vss joined directly to
   that ground.

Off bank switches at a large input
   The drain of an off bank switch is held at vdd through its pull-up and
   swings with the bank node, so in high gain a strong input at 2.44 GHz
   drives its drain-source and drain-gate voltages past the sg13_lv rating.
   The single tones that show it (extracted macro, 1.32 V, code 6 at ff and
   -40 C, code 3 at tt and 85 C) are not kept as a record. No change of the
   circuit was made: the datasheet's section Gain modes gives the largest
   input of each mode.
