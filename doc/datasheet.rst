Legwin datasheet
================

Legwin is a concurrent 2.4/5.2 GHz low-noise amplifier for the receive path
of a dual-band WLAN radio on IHP SG13G2, running from a 1.2 V supply with
sg13_lv devices. Both bands are amplified at once, with no band switch. Two
current-reuse CMOS inverters with resistive shunt-shunt feedback (R1, R2) give
a wideband gain, and gate peaking (L3, L4) carries it past the 5.2 GHz band.
The L1-L2-C2 network at the output adds the 2.4 GHz band and a notch near
3.5 GHz. C2 is a 3-bit MIM bank whose code is set per process. The PMOS gate
of each inverter is AC-coupled to the stage input and biased from vbp of a
constant-gm reference with a start-up circuit.

::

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

The drawn core ``legwin_core`` contains both inverter stages, R1 and R2, the
coupling, bias and decoupling capacitors, the reference with its enable
inverter and sleep clamps, the C2 bank with its switches, the low-gain mode's
two switched shunts with their inverter, and the kit's ESD diode pair on
each RF pin. The inductors L1 to L4 and the pads are placed outside it.
The macro ``legwin`` is the core with the four inductors drawn around it as
the kit's inductor2 spirals (section Spirals). The pads lie outside the
macro.

Ports
-----

.. list-table:: Pins of ``legwin`` (spice/legwin.spice)
   :header-rows: 1
   :widths: 12 12 76

   * - pin
     - direction
     - connection
   * - rfin
     - RF input
     - 50 ohm source through its pad. DC is blocked inside by CCin (6 pF).
       An ESD diode goes to vdd and one to vss (section ESD protection).
       The largest input of each mode is in section Gain modes.
   * - rfout
     - RF output
     - 50 ohm load through its pad. It sits at 0 V DC through L1, and has the
       same ESD diodes as rfin.
   * - trim2, trim1, trim0
     - static input
     - C2 bank code, binary, trim2 is the MSB. Each pin must be driven to vdd
       or vss, because the core holds no pull resistor on it.
   * - en
     - digital input
     - 1.2 V CMOS, high runs the amplifier and low puts it to sleep (section
       Enable). It must be driven to vdd or vss and has no pull resistor.
   * - low_gain
     - digital input
     - 1.2 V CMOS, static, high selects the low-gain mode (section Gain
       modes). It must be driven to vdd or vss and has no pull resistor.
   * - vdd
     - supply
     - 1.08 to 1.32 V, at most 1 nH and 0.5 ohm from the supply source.
   * - vss
     - ground
     - 0 V and substrate, joined directly to the ground of both RF ports and
       of the supply (section Operating conditions).

.. list-table:: Ports of ``legwin_core`` (spice/legwin_core.spice)
   :header-rows: 1
   :widths: 12 12 76

   * - port
     - direction
     - connection
   * - rfin, rfout, trim2, trim1, trim0, en, low_gain, vdd, vss
     - as above
     - the pins of ``legwin``.
   * - in1
     - inductor terminal
     - stage 1 input behind CCin, with R1 and CP1. L3 goes from in1 to gate1
       (3.57 nH at 2.44 GHz as the spiral of ``legwin``, 3.4 nH lumped in
       spice/legwin_lumped.spice).
   * - gate1
     - inductor terminal
     - gates of M1, and the low-gain mode's gate shunt.
   * - out1
     - test access
     - stage 1 output, which drives CCmid inside the core. It is not connected
       outside the core and is a port so that benches and the model fit reach
       it by one name on the schematic and the extracted netlist.
   * - in2
     - inductor terminal
     - stage 2 input behind CCmid, with R2 and CP2. L4 goes from in2 to gate2
       (1.45 nH spiral, 1.5 nH lumped).
   * - gate2
     - inductor terminal
     - gates of M3.
   * - out2
     - test access
     - stage 2 output, which drives CCout inside the core. Not connected
       outside the core, like out1.
   * - bank
     - inductor terminal
     - top of the C2 bank. L2 goes from rfout to bank (2.95 nH spiral,
       2.88 nH lumped), and L1 from rfout to vss (1.78 nH spiral, 1.72 nH
       lumped).

The spiral values are those of the section Spirals at 2.44 GHz. The lumped
values belong to spice/legwin_lumped.spice, the core with inductors of
Q = 10 as the specification describes the amplifier, in which
signoff/legwin_core.toml signs the core off.

Operating conditions
--------------------

The supply range is 1.08 to 1.32 V (1.2 V nominal) and the temperature range
is -40 to 85 C. Both RF ports are 50 ohm, and each pad is taken as 100 fF to
vss, an estimate, because the kit's bondpad model has no capacitance. The
supply is characterised through 1 nH and 0.5 ohm in series, the largest supply
impedance that may be placed between the supply source and vdd.

Every figure is taken with vss joined directly to the ground of both RF
ports and of the supply. Inductance between vss and that ground takes K
below 1, so vss must reach it with as little inductance as the assembly
allows. L1, the C2 bank and stage 1's sources return to vss, so the output
current flows back through any ground inductance into the input loop, and
with K below 1 some source or load impedance makes the amplifier oscillate.
This rests on sparam runs of the extracted macro at the four corners (codes
3, 1, 1 and 6) with an inductor between vss and that ground, which are not
kept as a record.

In every testbench the trim pins and en are driven from the supply or vss
through 1 kohm, and en moves with 100 ps edges where it moves. Every figure
outside the section Enable is taken with en high.

.. list-table:: Characterisation corners
   :header-rows: 1

   * - corner
     - process
     - vdd
     - temperature
     - resistors and capacitors
     - trim code
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typ
     - 3
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
     - 1
   * - slow_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
     - 1
   * - fast_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs
     - 6

Band trim
---------

C2 is a fixed 0.5 pF MIM capacitor in parallel with three binary groups of
1, 2 and 4 unit MIM capacitors of 46 fF, each group in series with an
sg13_lv_nmos switch to vss. A high trim pin turns its switch on and adds its
units, so a higher code raises C2 and lowers both the 2.4 GHz band and the
notch. One code step is about 4.8% of C2, and C2 is about 0.72 pF at code 4.
Each switch drain is pulled to vdd through about 50 kohm, so an off switch is
reverse-biased and an on switch draws about 24 uA.

A die is trimmed once at test with the code of its process and keeps it over
the whole supply and temperature range. The codes are a table in
spice/trim.spice, which every testbench includes and whose code every bench
prints as ``trim_code``.

.. list-table:: Trim code per process
   :header-rows: 1

   * - process
     - trim code
     - trim2 trim1 trim0
   * - tt
     - 3
     - 0 1 1
   * - ss
     - 1
     - 0 0 1
   * - ff
     - 6
     - 1 1 0

``make trim`` (scripts/make_trim.py) writes that table. It runs the sparam
testbench of ``signoff run signoff/legwin.toml`` on the extracted macro with
each of the eight codes at every characterisation corner, and groups the
corners by process (tt alone, slow_cold and slow_hot for ss, fast_cold for
ff). For each code and process it takes the smallest margin to the limit
over S21 at 2.44 and 5.25 GHz, the notch and the worst S11 in each band,
with the notch counted at every corner. The code with the largest of those
smallest margins is kept, and a tie goes to the code nearest the middle of
the range. K and \|delta\| are not weighed,
because no code moves them by more than a few thousandths. The benches of
``signoff run signoff/legwin.toml`` on the extracted macro print codes 3, 1,
1 and 6 at tt, slow_cold, slow_hot and fast_cold.

Results at each corner
----------------------

The tables below are generated from the values and the table that
``signoff run signoff/legwin.toml`` left for the whole configuration. Every
figure is from the extracted macro (capacitance extraction, every RF finger a
device of its own, the four spirals modelled from their geometry as in the
section Spirals), with 50 ohm ports behind 100 fF pads and the supply route
above. Each corner column names its trim code. Rows that the specification
binds at tt only show tt alone, and a row with no figure yet reads "not
measured". The mismatch rows are 30 fixed-seed samples at tt, and their
table gives the worst sample.

.. include:: datasheet_rows.rst

S-parameter views of the same extracted macro at each corner are written by
``make views`` as Touchstone files (build/legwin_CORNER.s2p, 50 ohm, real and
imaginary parts, 0.1 to 15 GHz). Their header names the run, the corner's
process, supply, temperature and passive corner, and the trim code that the
bench printed. They are not committed.

Linearity
---------

The specification bounds IIP3 at -12 dBm or more at 2.44 GHz and -14 dBm or
more at 5.25 GHz, with two tones 20 MHz apart, at every corner, and judges it
on the Verilog-A model. The model's IIP3 and its 1 dB compression point (P1dB,
from a single-tone sweep) come from the model bench of ``signoff run
signoff/legwin.toml``, which fits the model at each corner to the extracted
macro and then simulates it.

.. list-table:: IIP3 and P1dB of the Verilog-A model fitted to the extracted
   macro
   :header-rows: 1

   * - corner
     - IIP3 at 2.44 GHz
     - IIP3 at 5.25 GHz
     - P1dB at 2.44 GHz
     - P1dB at 5.25 GHz
   * - tt, code 3
     - -8.49 dBm
     - -11.66 dBm
     - -17.83 dBm
     - -20.63 dBm
   * - slow_cold, code 1
     - -7.62 dBm
     - -13.01 dBm
     - -16.96 dBm
     - -21.75 dBm
   * - slow_hot, code 1
     - -9.75 dBm
     - -11.23 dBm
     - -18.98 dBm
     - -20.25 dBm
   * - fast_cold, code 6
     - -6.90 dBm
     - -12.06 dBm
     - -16.26 dBm
     - -20.94 dBm

Every power is the available power of one tone from the 50 ohm source. P1dB
is input-referred, from the model's single-tone sweep in 1 dB steps. The
model is fitted to the transistors' compression, and its P1dB lies 8.7 to
9.4 dB below its IIP3, as for a cubic. The thinnest margin is IIP3 at
5.25 GHz at slow_cold, 0.99 dB above the specification's -14 dBm, and at
2.44 GHz it is 2.25 dB above -12 dBm at slow_hot.

The transistor two-tones and single tones below were run outside CI by
``make linearity`` (Crossings, section Transistor linearity) on the
extracted core with the lumped Q = 10 inductors and codes 3, 2, 2 and 5, and
have not been rerun on the macro. The two-tones of each band had -34 dBm
available per tone. On that core the transistors lay 0.00 to 0.40 dB above
the IIP3 of the model fitted to the same core in the eight bands and
corners, so the model did not overstate IIP3 there.

.. list-table:: Transistor two-tone IIP3, extracted core with lumped Q = 10
   inductors, not rerun on the macro
   :header-rows: 1

   * - corner
     - IIP3 at 2.44 GHz
     - IIP3 at 5.25 GHz
   * - tt, code 3
     - -8.32 dBm
     - -11.11 dBm
   * - slow_cold, code 2
     - -7.80 dBm
     - -12.04 dBm
   * - slow_hot, code 2
     - -9.90 dBm
     - -11.06 dBm
   * - fast_cold, code 5
     - -6.54 dBm
     - -11.08 dBm

In the same record the model's two-tone took 0.8 s of CPU at tt, code 3,
against 486 s for the transistor two-tone of the extracted core, about 600
times less. Both ran at 2.44 GHz over 150 ns with a 5 ps step, the
transistors with -34 dBm per tone and the model with the -30 dBm of its
bench, one after the other in one run of ``scripts/twotone_cpu.py`` (the
last step of ``make linearity``), and the times are user and system time of
each ngspice process. This is a record, not a gate.

At ff, 1.08 V and 85 C with bcs passives (the crossing fast_hot_low, code 5)
a single tone on the transistors of that core gives an input P1dB of
-19.23 dBm at 2.44 GHz and -20.66 dBm at 5.25 GHz, and an output P1dB of
-2.66 and -4.09 dBm. Both input figures are below the tt P1dB of the model
fitted to that core (-17.84 and -20.29 dBm), because the supply is 1.08 V.
The bank does not limit them. At code 5 bit 1 is off, and its switch drain
stays at 0.485 V or above up to -4 dBm available at 2.44 GHz (3.56 dBm into
the load) and at 0.844 V or above at 5.25 GHz, so it never comes near
forward bias.

The same runs record the ESD diodes. At the first step past the input P1dB
the largest conduction current of any diode is 0.0009 uA (rfout to vss at
2.44 GHz, -1.70 dBm into the load, 0.28 V forward), and up to the last step
at -4 dBm available it stays below 1.6 uA, so the diodes neither load the
output nor limit the compression.

The single tones of this record go past the largest input of section Gain
modes. They locate the compression and the diodes' conduction, not an
input that the amplifier may take.

Curves
------

The curves are drawn by ``make datasheet`` (scripts/plot_datasheet.py) from
the sparam, noise and model runs of the same ``signoff run
signoff/legwin.toml``, on the extracted macro with codes 3 (tt), 1
(slow_cold, slow_hot) and 6 (fast_cold).

.. figure:: datasheet_sparam.png

   S21, S11, S22 and S12 from 0.1 to 15 GHz at each corner, from the sparam
   runs of ``signoff run signoff/legwin.toml`` on the extracted macro, codes
   3, 1, 1 and 6. The shaded strips are 2.40 to 2.48 and 5.15 to 5.35 GHz, and
   the black bars mark the S21 and S11 limits in them.

.. figure:: datasheet_nf.png

   Noise figure from .noise, referred to 290 K, over 2.40 to 5.35 GHz at each
   corner, from the noise runs of ``signoff run signoff/legwin.toml`` on the
   extracted macro, codes 3, 1, 1 and 6. The markers are the limits of 5 dB at
   2.44 GHz and 5.5 dB at 5.25 GHz.

.. figure:: datasheet_model.png

   \|S21\| of the Verilog-A model against the transistors from 1 to 7 GHz at
   each corner, and their difference, from the model bench of ``signoff run
   signoff/legwin.toml``. The model is fitted at each corner to the extracted
   macro, codes 3, 1, 1 and 6. The largest difference over both bands is
   0.0275 dB, at fast_cold.

Power
-----

The supply power at tt is 13.60 mW (``signoff run signoff/legwin.toml``,
startup testbench, extracted macro, code 3), against the specification's
limit of 17 mW, which applies at typical only. Over the supply and
temperature range the power of the tt process was recorded at the four
crossings of the crossings record (Crossings, section Whole LNA), made by
``make crossings`` with ``signoff run build/crossings/crossings.toml --only
spec`` from the held start-up testbench with code 3, on the extracted
macro.

.. list-table:: Supply power of the tt process
   :header-rows: 1

   * - vdd
     - temperature
     - power
     - run
   * - 1.2 V
     - 27 C
     - 13.60 mW
     - ``signoff run signoff/legwin.toml``, extracted macro, code 3
   * - 1.08 V
     - -40 C
     - 8.16 mW
     - ``make crossings``, extracted macro, code 3
   * - 1.08 V
     - 85 C
     - 13.05 mW
     - ``make crossings``, extracted macro, code 3
   * - 1.32 V
     - -40 C
     - 13.32 mW
     - ``make crossings``, extracted macro, code 3
   * - 1.32 V
     - 85 C
     - 20.29 mW
     - ``make crossings``, extracted macro, code 3

The highest power recorded is 20.29 mW at 1.32 V and 85 C, on the extracted
macro. It is above 17 mW, but it misses no row of the specification, which
bounds power at typical only.
The crossings do not record the power of the ss and ff processes.

Enable
------

en is a 1.2 V CMOS input, active high. With en high the amplifier runs as
in every other section. With en low it sleeps: one sg13_lv inverter in the
reference makes en_b, NMOS clamps hold nbias and the start node at vss, PMOS
clamps hold pbias and vbp at vdd, the start-up pull-up ms2 is switched off
by en_b, and a PMOS switch opens the supply of the C2 bank's three pull-ups.
With vbp at vdd both PMOS devices of each inverter are off, out1 and out2
fall to vss through the NMOS devices, and what is left is leakage. en may
be raised or lowered at any time and needs no sequence with the supply or
with trim[2:0], which may stay driven in sleep.

The rows below are from ``signoff run signoff/legwin.toml`` on the extracted
macro, with the codes of the process (tt 3, ss 1, ff 6). The enable bench
lowers en at 10 ns, raises it after 2.25 us of sleep, lowers it again 1.5 us
later for 50 ns and raises it once more. The wake-up is timed from en
crossing vdd/2 until in1, out1, in2, out2, vbp, pgate1 and pgate2 stay
within 10 mV and the supply current within 2% of the running operating
point (the ``.op`` of the same netlist with en high). At every corner the
supply current is the last to settle. The sleep current is the mean supply
current over 200 ns from 2 us after en falls. The isolation bench is the
S-parameter bench with en held low.

.. list-table:: Enable rows, extracted macro
   :header-rows: 1

   * - row
     - limit
     - tt, code 3
     - slow_cold, code 1
     - slow_hot, code 1
     - fast_cold, code 6
   * - wake-up after 2.25 us of sleep
     - ≤ 1000 ns
     - 275.5 ns
     - 358.4 ns
     - 346.6 ns
     - 219.3 ns
   * - wake-up after 50 ns of sleep
     - ≤ 1000 ns
     - 258.3 ns
     - 328.1 ns
     - 319.0 ns
     - 208.4 ns
   * - sleep current
     - ≤ 1 uA
     - 0.1311 uA
     - 0.0595 uA
     - 0.2518 uA
     - 0.0894 uA
   * - S21 at 2.44 GHz with en low
     - ≤ -20 dB
     - -30.37 dB
     - -30.71 dB
     - -31.52 dB
     - -29.15 dB
   * - S21 at 5.25 GHz with en low
     - ≤ -20 dB
     - -29.21 dB
     - -29.42 dB
     - -29.76 dB
     - -28.58 dB

In sleep R1 and R2 still join rfin to rfout through the coupling
capacitors, which sets the isolation. The sleep current at 2 us after en
falls is still falling slowly, and with en held low through a 1 ms supply
ramp it is lower (Crossings, section Enable).

.. figure:: datasheet_wake.png

   Supply current and vbp against time from en crossing vdd/2 after 2.25 us
   of sleep, at tt (code 3) and slow_cold (code 1), from the enable runs of
   ``signoff run signoff/legwin.toml`` on the extracted macro, written by
   ``make datasheet``.

The sleep current row binds at the four corners above. Outside CI,
``make enable_records`` ran the enable bench at the conditions the corners
leave out (Crossings, section Enable). These records were run on the
extracted core with the lumped Q = 10 inductors and codes 3, 2, 2 and 5, and
have not been rerun on the macro. At ff, 1.32 V and 85 C with bcs passives
and code 7, where leakage is highest and every bank bit is on, the sleep
current is 2.51 uA, against the 10 uA that it is held to there, and the
wake-up takes 222.5 ns. With en held low while the supply ramps from 0 V
over 1 ms, and raised 1 us after the ramp, the sleep current is 0.062,
0.0015, 0.170 and 0.033 uA and the wake-up takes
277.4, 360.4, 345.5 and 219.9 ns at tt, slow_cold, slow_hot and fast_cold
(codes 3, 2, 2 and 5). With a tone of -40 dBm at 5.25 GHz applied through
the wake-up at tt (code 3), the gain is within 1 dB of its final 17.09 dB
197.9 ns after en crosses vdd/2, before the bias settles (275.2 ns on that
core).

Gain modes
----------

low_gain is a static 1.2 V CMOS input. With it low the amplifier runs in
its high-gain mode, as in every other section. With it high two switched
shunts to vss cut stage 1's gain into in2 and leave stage 2, the output
network, the bias and the trim code as they are: about 24 ohm at in2 (an
8 pF MIM capacitor, a 48 um NMOS switch and an 11 ohm rppd in series) and
about 66 ohm at gate1 behind L3 (3 pF, 26 um and 41 ohm), which damps gate
1's peaking so that the input match holds. An sg13_lv inverter in the core
makes low_gain_b, which holds each off switch's drain at vdd through
20 kohm, so no DC current flows in either mode or in sleep. In sleep en_b
opens the inverter's pull-up. low_gain may be changed at any time while the
amplifier runs, and needs no sequence with trim[2:0]. A change of low_gain
in sleep was not simulated.

The largest input is -20 dBm available in high gain and -10 dBm in low gain.
A stronger input drives the off bank switches beyond the sg13_lv voltage
rating, so low gain must be selected above -20 dBm. The drain of an off
switch of the C2 bank is held at vdd through its pull-up (section Band
trim) and swings with the bank node, so its drain-source and drain-gate
voltages grow with the input. The limits rest on single tones at 2.44 GHz
and 1.32 V on the extracted macro, at ff and -40 C with code 6 and at tt and
85 C with code 3, against the rating that the SG13G2 process specification
gives for VGS, taken here for VDS and VGD, and those runs are not kept as a
record.

The table below is generated from the benches' own figures of the run of
``signoff run signoff/legwin.toml`` that the section Results at each corner
gives, on the extracted macro, each corner with its trim code. The high-gain
S21, S11, K and \|delta\| are from the sparam bench. The low_gain bench runs
both modes on one netlist and gives the low-gain figures and the step, the
difference of the two. NF is from .noise in each mode. The high-gain P1dB is
the Verilog-A model's, and the low-gain compression is a short transistor
single tone, the gain at -30 dBm less the gain at -10 dBm available.

.. include:: datasheet_modes.rst

Every low-gain row is met at every corner (section Results at each corner).
The step is smallest at 2.44 GHz at slow_hot (11.33 dB against the 10 dB
row), and low-gain S11 in the 5.2 GHz band is at worst -7.60 dB at
fast_cold. A resistive step costs about as much noise figure as it takes
gain, so the low-gain NF is 7.54 to 13.02 dB (row 14 dB). The radio selects
low gain only when the signal stands well above sensitivity.

The low-gain input P1dB of the transistors comes from the stepped single
tones of ``make linearity`` (Crossings, section Transistor linearity), which
were run on the extracted core with the lumped Q = 10 inductors and codes 3,
2, 2 and 5 and have not been rerun on the macro. It is -7.10 / -2.86 dBm at
tt (2.44 / 5.25 GHz, code 3), -6.63 / 1.78 dBm at slow_cold and
-8.57 / -5.10 dBm at slow_hot (code 2), -5.81 / -1.11 dBm at fast_cold
(code 5), and lowest at ff, 1.08 V and 85 C (fast_hot_low, code 5) with
-9.11 / -5.63 dBm. That is 10.7 / 17.4 dB above the high-gain P1dB at tt of
the model fitted to that core, and 10.1 / 15.0 dB above the transistors'
high-gain P1dB at fast_hot_low (-19.23 / -20.66 dBm). The low-gain
transistor two-tone of the same record at tt (code 3) with tones of -24 and
-18 dBm gives an IIP3 of 2.53 and 2.53 dBm at 2.44 GHz and 6.42 and
6.71 dBm at 5.25 GHz, with IM3 slopes of 2.97 and 2.89.

The mode change is timed from low_gain crossing vdd/2 until in1, out1, in2
and out2 stay within 10 mV of the running operating point in the new mode.
In ``signoff run signoff/legwin.toml`` on the extracted macro it takes
43.8, 51.5, 51.8 and 33.2 ns into low gain and 171.3, 141.2, 163.7 and
159.5 ns back into high gain at tt, slow_cold, slow_hot and fast_cold
(codes 3, 1, 1 and 6, row 1000 ns). The way back is the slower one, about
the time constant of the 20 kohm drain bias resistor and the 8 pF load shunt
capacitor (160 ns), which it recharges.

The RF gain settles sooner than the nodes. ``make mode_gain`` (Crossings,
section Gain through a mode change) applied a -40 dBm tone at 5.25 GHz
through a mode change at tt (code 3) on the extracted core with the lumped
Q = 10 inductors, and has not been rerun on the macro. The gain was within
1 dB of its final 2.43 dB 11.4 ns after low_gain crossed vdd/2, and within
1 dB of its final 17.07 dB 3.4 ns after it crossed back.

At the crossings of supply, temperature and process that the corners leave
out (``make crossings``, Crossings) every low-gain row held on the
extracted macro, each crossing with the code of its process (tt 3, ss 1,
ff 6). The step was at least 11.01 dB (2.44 GHz, slow_hot_bcs), low-gain
S11 at most -7.43 dB (5.2 GHz band, fast_cold_wcs), K at least 1.77, NF at
most 13.48 dB, the compression at most 0.82 dB and the mode change at most
225.2 ns.

The Verilog-A model covers the high-gain mode only. It has no low_gain
port, and it is fitted with low_gain low.

ESD protection
--------------

Each RF pin carries the kit's 2 kV HBM diode pair, drawn in the core beside
its port with the kit's PCell: diodevss_2kv from the pin to vss and
diodevdd_2kv from the pin to vdd. 2 kV HBM is the kit's rating of the pair.
The core holds no supply clamp, so the pad ring must provide it. In the kit's
I/O library, sg13g2_IOPadVdd on vdd holds an RC-triggered clamp
(sg13g2_Clamp_N43N43D4R) from vdd to the ring's iovss, and sg13g2_IOPadVss on
vss holds the diodes that tie vss to iovss and iovdd. A discharge into an RF
pin then passes through one of its diodes to vdd or vss and on through these
cells.

No ESD event is simulated. The kit's diode models are level-1 junction models
with the junction capacitance and forward conduction, and they hold no
snapback, self-heating or high-current behaviour of an HBM pulse. Every
figure of this datasheet is simulated with the diodes in place.

.. list-table:: Capacitance that the ESD pair adds to each RF pin
   :header-rows: 1

   * - part
     - rfin (fF)
     - rfout (fF)
     - source
   * - diodevss_2kv junction at 0 V
     - 33.0
     - 33.0
     - cj0 times 35 um² in the kit's model
   * - diodevdd_2kv junction, reverse-biased by 1.2 V
     - 21.7
     - 21.7
     - the same model, cj0, vj and m
   * - the diodes' own metal and its connection
     - 32.8
     - 34.1
     - extracted layout, rfin and rfout to vdd and vss, against the core
       without the diodes
   * - total
     - 87.5
     - 88.8
     -

This is in addition to the 100 fF pad estimate and the core's own
capacitance at each pin. The junction part falls as the pin's DC level rises
towards vdd, and the pins sit at 0 V DC in every mode.

Assembly
--------

Every row is taken with the pads at the die and no bond wire. On the macro
a bond wire of 0.5 nH at each RF pad takes S11 in the 5.2 GHz band above
-7 dB at fast_cold, and 1 nH does so at every corner, so the RF pads must be
connected at the die. This rests on sparam runs of the extracted macro with
codes 3, 1, 1 and 6 and an ideal inductor between each port and its pad,
which are not kept as a record: ``make assembly`` has not been rerun on the
macro.

The record below is of the earlier core. ``make assembly`` ran the sparam
testbench at the four corners with an ideal inductor in series between each
50 ohm port and its pad (Crossings, section Assembly), the wires on the RF
pads alone and vss joined directly, and ran it once more without the
inductors as its reference. It was run on the extracted core with the lumped
Q = 10 inductors and codes 3, 2, 2 and 5. On that core every row held at
every corner with 0.5 nH and with 1 nH. With 1 nH, S11 in the 5.2 GHz band
at fast_cold was only 0.23 dB inside its limit, and S21 at 5.25 GHz at
slow_cold 0.61 dB above it. A 1.8 pF capacitor in series with the input on
the board, between the source and the wire, widened the S11 margin in the
5.2 GHz band to 2.88 dB and kept every other row, but S11 in the 2.4 GHz
band at slow_cold then came to -7.74 dB.

.. list-table:: Worst figure over the four corners with bond wires,
   extracted core with lumped Q = 10 inductors, codes 3, 2, 2 and 5, not
   rerun on the macro
   :header-rows: 1

   * - assembly
     - S21, lowest
     - S11 2.40 to 2.48 GHz, highest
     - S11 5.15 to 5.35 GHz, highest
     - K, lowest
   * - pads at the die (the reference run)
     - 12.81 dB, 5.25 GHz, slow_cold
     - -10.94 dB, slow_cold
     - -14.62 dB, slow_cold
     - 1.86
   * - 0.5 nH at each pad
     - 11.90 dB, 5.25 GHz, slow_cold
     - -12.69 dB, slow_cold
     - -9.83 dB, fast_cold
     - 1.86
   * - 1 nH at each pad
     - 10.61 dB, 5.25 GHz, slow_cold
     - -14.31 dB, slow_cold
     - -7.23 dB, fast_cold
     - 1.86
   * - 1 nH at each pad, 1.8 pF in series at the input
     - 10.96 dB, 5.25 GHz, slow_cold
     - -7.74 dB, slow_cold
     - -9.88 dB, fast_cold
     - 1.86

The assemblies were run in high gain only.
The wires were simulated without resistance or coupling between them. With
the series capacitor rfin has no DC path to ground outside the core and
settles where the leakage of its ESD diodes puts it.

Spirals
-------

L1 to L4 are the kit's inductor2 spirals, octagonal turns of TopMetal2 at
5 um spacing with the crossing on TopMetal1, drawn by layout/spirals.py and
placed by layout/legwin.py with their PCell terminals on the core's pins.
Each spiral's substrate terminal is vss. The figures below are from the
spiral model alone (``python3 scripts/spiral_model.py table``, ngspice AC
with the spiral's second terminal and substrate grounded, 27 C, no trim code
applies). The model is an estimate from the geometry, with no EM solve.

.. list-table:: Spirals of ``legwin``
   :header-rows: 1

   * - spiral
     - between
     - turns
     - width, space
     - inner, outer diameter
     - L at 2.44 / 5.25 GHz
     - Q at 2.44 / 5.25 GHz
     - self-resonance
   * - L3
     - in1, gate1
     - 3
     - 10 um, 5 um
     - 181 um, 261 um
     - 3.57 / 3.77 nH
     - 8.8 / 11.1
     - 17.7 GHz
   * - L4
     - in2, gate2
     - 2
     - 8 um, 5 um
     - 155 um, 197 um
     - 1.45 / 1.43 nH
     - 5.6 / 8.8
     - 39.8 GHz
   * - L1
     - vss, rfout
     - 2
     - 8 um, 5 um
     - 185 um, 227 um
     - 1.78 / 1.77 nH
     - 6.0 / 9.3
     - 33.8 GHz
   * - L2
     - bank, rfout
     - 3
     - 8 um, 5 um
     - 151 um, 219 um
     - 2.95 / 3.02 nH
     - 7.1 / 10.3
     - 23.0 GHz

The model (subcircuit ``inductor`` in spice/spiral.spice, generated by
scripts/spiral_model.py) takes the inductance of the octagon from the
current-sheet expression of "Simple Accurate Expressions for Planar Spiral
Inductances" (S. S. Mohan, M. Hershenson, S. P. Boyd and T. H. Lee, IEEE
Journal of Solid-State Circuits, 1999) and adds the PCell's feed lines. The
series resistance comes from the sheet resistances of the kit's ITF
(TopMetal2 0.011 ohm/sq, TopMetal1 0.018 ohm/sq) and the TopVia2 count,
with the skin effect as a fixed two-branch ladder and aluminium's
temperature coefficient on every resistor. The crossing adds its overlap
capacitance, and each terminal carries half the oxide capacitance in series
with the substrate's resistance and capacitance to the substrate terminal,
for a 2 S/m substrate as in the kit's openEMS example. The kit's LVS reads
w, s and d back from the drawing, so the schematic line and the drawing
agree. The PCell raises a d below its own least inner diameter, which the
model and the layout script both refuse.

The estimated couplings between the spirals (``make coupling``, Neumann's
integral over one octagonal filament a turn, signs from the drawn winding)
are at most k = 0.014, between L4 and L1 (282 um apart), and 0.004 between
L3 and L2 (445 um apart). Added to the macro's schematic they lower the
least K by 4 to 9% and leave \|delta\| unchanged. With three times the
estimate the least K is 1.41 at fast_cold and at least 1.70 elsewhere
(schematic, codes 3, 1, 1 and 6). The coupling is not part of the signed netlist.

Area and layout
---------------

The macro ``legwin`` measures 780.5 by 817.2 um, 0.638 mm²
(``legwin.area_um2`` of ``signoff run signoff/legwin_macro.toml``, which
ends SIGNOFF PASS with zero DRC errors in the kit's deck, an LVS match of
85 devices and 9 ports by the kit's KLayout deck and the macro's LEF judged
against its layout). L3 and L2 hang over the core's top edge and L4 and L1
under its lower edge, each keep-out 5 um from the core, and L3's centre lies
445 um from L2's and 700 um from L1's, so that the output does not couple
back to the input. Every join between a spiral terminal and its core pin is about
5 um of TopMetal1. ptap1 strips in the gaps between the core and the
keep-outs tie the substrate beside each spiral, in open strips on one Metal1
line that reaches vss at the core's vss bus, so no tie closes a turn around
a spiral. The macro's pins lie on the core's edges, between the spirals.

.. figure:: legwin.png

   The macro, written by ``make png`` from the GDS that ``make gds``
   builds (drawn layout, no trim code applies). L3 is at the top left, L2
   at the top right, L4 below the middle of the core and L1 at the lower
   right.

The drawn core measures 573.1 by 199.1 um, 114,112 um²
(``legwin_core.area_um2`` of ``signoff run signoff/legwin_core.toml``, which
ends SIGNOFF PASS with zero DRC errors, an LVS match of 81 devices and 16
ports and the LEF abstract judged against the layout). The low-gain block is
a 29.7 um strip row along the top edge, and the in2 and gate2 risers cross
it. en enters on Metal2 at the right edge, beside the reference, and
low_gain on Metal3 at the right edge of the low-gain row.

.. figure:: legwin_core.png

   The drawn core, written by ``make png`` from the same GDS (drawn layout,
   no trim code applies). The signal runs left to right
   from rfin to rfout, with the trim bank at the top right, the low-gain row
   along the top edge and the decoupling and the reference along the bottom.
   The rfin diode pair stands at the left edge and the rfout pair at the
   lower right. The spiral terminals leave at the top and bottom edges.

Views
-----

A chip team receives the views below. The generated ones are built from the
committed sources and are not committed.

.. list-table:: Views of Legwin
   :header-rows: 1
   :widths: 22 34 44

   * - view
     - file
     - how it is made
   * - layout of the macro
     - build/gds/legwin.gds
     - ``make gds``, from the KLayout script layout/legwin.py, which draws
       the core with layout/legwin_core.py and the spirals with the kit's
       inductor2 PCell
   * - LEF abstract of the macro
     - build/lef/legwin.lef
     - ``make lef`` (scripts/lef.py) from the GDS: CLASS BLOCK with the
       macro's size, each port a PIN on the metal under its label, OBS over
       the rest of the metal on every layer
   * - layout and LEF of the core
     - build/gds/legwin_core.gds, build/lef/legwin_core.lef
     - the same two commands, for the core alone
   * - SPICE netlist
     - spice/legwin.spice and spice/legwin_core.spice with their includes,
       and the spiral model spice/spiral.spice
     - committed, the schematic of the macro with its four spirals and of
       the core; spice/legwin_lumped.spice is the core with lumped
       inductors of Q = 10, as the specification describes the amplifier
   * - extracted netlist of the macro
     - build/pex/legwin.spice
     - ``make pex`` (scripts/pex.py), which ``make gds`` also runs. Magic
       extracts the macro with the ESD diodes cut down to their metal and
       each spiral to its terminal stubs, and the diodes and spirals are put
       back from the schematic, each spiral with its crossing, oxide and
       substrate branches as elements of their own, because Magic cannot
       extract the kit's ESD devices and sees a spiral as a wire.
   * - Verilog-A model
     - model/legwin.va with a card for each corner
     - the model bench of ``signoff run signoff/legwin.toml`` fits the card
       to the extracted macro at each corner and trim code and leaves it as
       build/signoff/legwin/spec/model/CORNER/legwin_fit.spice
   * - S-parameters
     - build/legwin_CORNER.s2p
     - ``make views``, Touchstone files of the extracted macro (section
       Results at each corner)

What is not modelled
--------------------

Bond wires are simulated only as the ideal inductors of the section
Assembly, on the earlier core. No bench places an impedance in vss
(section Operating conditions) or reads device voltages (section Gain
modes), and no ESD event is simulated (section ESD protection).
The spirals are modelled from their geometry (section Spirals), with no EM
solve. The model leaves out the proximity effect between turns, current
crowding at the corners, the shielding or loss of the tie strips and of the
core's metal near a spiral, and any coupling between spirals beyond the
estimate of ``make coupling``, which is not part of the signed netlist. The
joins between spiral terminals and core pins, about 5 um each (about
0.01 nH), are not modelled. The pad capacitance of 100 fF is an estimate.
The extraction holds capacitance only, so wire resistance is not
simulated. The noise figure is estimated from .noise with noiseless 50 ohm
ports.

The Verilog-A model holds the small-signal two-port and a cubic on each
stage 2 gate drive, fitted at one corner from 0.1 to 16 GHz. It has no
reverse transfer (its S12 is zero), no noise and no supply or bias port, and
its cubic holds only up to about the P1dB that it gives. It is refitted for
each corner and trim code and does not carry over to another.

Changes from the original design
--------------------------------

Legwin starts from the 0.18 um, 1.5 V design of "A Concurrent Dual-Band
Inverter-Based Low Noise Amplifier (LNA) for WLAN Applications" (Journal of
Microelectronics, Electronic Components and Materials, vol. 50, no. 4, 2020),
whose topology is its Figure 2 and whose component values are its Table 1.
The changes below were made for this process, the 1.08 to 1.32 V supply and
the drawn spirals. The runs named are kept in the design notes and the design
review. Where a row names ``signoff run signoff/legwin.toml`` its figure is
from the extracted macro with codes 3, 1, 1 and 6. Every other run named
below was made on the schematic or on the extracted core with the lumped
Q = 10 inductors of spice/legwin_lumped.spice, at the code that it names,
when the codes were 3, 2, 2 and 5 at tt, slow_cold, slow_hot and fast_cold.
Those runs have not been rerun on the macro.

.. list-table:: Changes from the original design
   :header-rows: 1
   :widths: 16 24 24 36

   * - item
     - original design
     - Legwin
     - reason
   * - supply and devices
     - 1.5 V, 0.18 um devices, 10.8 mW (abstract and Table 2)
     - 1.2 V nominal, 1.08 to 1.32 V, sg13_lv devices at L = 0.13 um,
       13.60 mW at tt (``signoff run signoff/legwin.toml``, section Power)
     - The receive path of the radio runs from a 1.2 V sg13_lv front end.
   * - PMOS gate bias
     - each inverter self-biased through its feedback resistor, with the
       PMOS gate on the stage input (section 2, Figure 2)
     - PMOS gates AC-coupled through CP1 and CP2 (2 pF) and biased from vbp
       of a constant-gm reference through 10 kohm
     - A plain inverter needs vdd above Vthn + \|Vthp\|, which fails at
       slow_cold (ss, 1.08 V, -40 C). In the inverter headroom run
       (schematic, no bank) the plain inverter kept 23% of its typical gmT
       and a tenth of its current there, and the split one 96% of its gmT.
   * - gate peaking
     - ωp1 near 5 to 5.2 GHz and ωp2 near 4 GHz from Cgs (equations 7 and
       8 of section 2.1, and section 3), L3 4.2 nH, L4 2 nH
     - L3 and L4 first tuned as lumped inductors from the Miller-loaded
       gate capacitance, L3 3.4 nH (the low-gain block's gate shunt loads
       gate1) and L4 1.5 nH, resonating at 5.65 and 8.63 GHz (loaded
       amplifier run on the finger-by-finger form, tt, code 3). In the macro
       they are spirals of 3.57 and 1.45 nH at 2.44 GHz (section Spirals).
     - Cgd multiplied by the stage gain more than doubles the gate
       capacitance, so inductors sized on Cgs resonate in or below the high
       band, where the input turns regenerative and fills the notch. With
       L3 of 3 nH and L4 of 2.5 nH, K fell to 0.88 at 6.65 GHz, near the
       stage 2 gate resonance (sparam run, schematic, tt, code 4). Every
       corner keeps K above 1.92 from 0.1 to 15 GHz on the extracted macro
       (``signoff run signoff/legwin.toml``).
   * - C2
     - fixed 1.4 pF, with a varactor suggested for calibration against
       process (section 2.4)
     - 3-bit MIM bank with sg13_lv switches, about 0.72 pF at code 4, one
       code per process (tt 3, ss 1, ff 6)
     - The ±10% MIM corner and the transistor parasitics move both the band
       and the notch. A die is trimmed once at test and then runs over the
       whole supply and temperature range, so the code is chosen per process
       by ``make trim`` over every corner of that process.
   * - output network ratio
     - L1 = ((f3/f1)² - 1)·L2 from the equations for f1 and f3 (section
       2.4), L1 1.6 nH, L2 1.5 nH
     - L1 = 0.6·L2, first tuned as lumped L1 1.72 nH and L2 2.88 nH. In
       the macro they are spirals of 1.78 and 2.95 nH at 2.44 GHz (section
       Spirals).
     - The pad, CCout's bottom plate and the switches' off capacitance load
       rfout, and the ratio of 1.06 put the low band near 2.0 GHz. The
       network then loses about 2.2 dB at 2.44 GHz (output network run,
       schematic, tt, code 4), which the stages' gain covers.
   * - stage currents
     - 5 mA in stage 1 and 2.2 mA in stage 2 (Table 1)
     - 4.93 mA in stage 1 and 6.19 mA in stage 2 (loaded amplifier run,
       schematic, tt, code 3)
     - Stage 2 drives the 50 ohm load, and the larger current holds the gain
       at 5.25 GHz.
   * - feedback resistors
     - R1 135 ohm, R2 1.5 kohm (Table 1)
     - R1 about 320 ohm, R2 about 500 ohm, both rppd
     - R1 sets the input resistance near 50 ohm at slow_cold, where the loop
       gain is lowest. R2 was halved from 1 kohm for IIP3 in the lower band
       at slow_hot, at a cost of 0.7 dB of S21 at 2.44 GHz.
   * - supply decoupling
     - none shown in Figure 2
     - 20 pF of MIM with about 3 ohm of damping in the core
     - With 1 nH and 0.5 ohm of supply route and no decoupling, K was 1.55
       against 2.79 on an ideal supply (sparam run, schematic, tt, code 3).
   * - gain control
     - one gain setting
     - a low-gain mode on the low_gain pin, two switched shunts at gate1
       and in2 (section Gain modes)
     - A WLAN receiver sees up to -20 dBm at its antenna, where the
       high-gain mode compresses (model input P1dB -17.83 / -20.63 dBm at
       tt, ``signoff run signoff/legwin.toml``). The low-gain mode takes
       12.49 / 15.08 dB of gain at tt and compresses by at most 0.70 dB at
       -10 dBm.
   * - inductors
     - ideal inductors of Table 1's values
     - the kit's inductor2 spirals at 5 um spacing, modelled from their
       geometry, with Q of 5.6 to 8.8 at 2.44 GHz (section Spirals)
     - A chip team must receive drawn and verified inductors, and every
       figure of the rows rests on them.
