Design review
=============

The plan was reviewed twice before and during the first transistor-level
cut. The first review worked the plan by hand and with small nodal models.
The second read the plan against the specification. Each fault that held is
kept below with its fix and the run that covers it. Figures of the first two
reviews are from the schematic with estimated wire loads unless a row names
the extracted core, and each names its run and trim code.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A plain self-biased inverter has no headroom at slow_cold, where
       Vthn + \|Vthp\| exceeds the 1.08 V supply and gmT falls to a small
       fraction of typical.
     - high
     - Each PMOS gate is AC-coupled to its stage input and biased from vbp
       of a constant-gm reference with start-up. In the inverter headroom
       block run (no bank) the plain inverter keeps 23% of its typical gmT
       at slow_cold, the split one 96%.
     - Inverter headroom run in the design notes; rows s21, s11 and nf at
       slow_cold and slow_hot.
   * - 2
     - Gate peaking sized on bare Cgs resonates in band, makes the input
       regenerative near 5.4 GHz and fills the notch.
     - high
     - L3 and L4 are set from the Miller-loaded gate capacitance of the
       loaded amplifier. The gate resonances are at 5.65 and 8.63 GHz in the
       loaded amplifier block run at tt, code 3, on the finger-by-finger
       form (5.38 and 7.75 GHz on the schematic), above the high band. The
       planned 7 and 10 to 12 GHz cost S21 and S11 margin at slow_cold (see
       the design notes).
     - Rows k_factor, delta and s11_high at every corner, notch at typical.
   * - 3
     - Input capacitance at in1 too large for S11 at 5.35 GHz.
     - high
     - The split gate lets M2 run at a larger overdrive, so it is 135 um
       wide instead of 500 to 700 um.
     - Row s11_high at every corner.
   * - 4
     - The gain split misses the typical budget at 5.25 GHz.
     - high
     - Stage 2 carries the larger current (6.2 mA against 4.9 mA in the
       loaded amplifier block run at tt, code 3). The whole signoff run gives
       13.6 mW at tt.
     - Rows s21_high and power.
   * - 5
     - The planted trim-bit swap leaves half the codes unchanged and is not
       caught.
     - medium
     - The planted circuit fault leaves the bank's fixed capacitor out of the
       schematic and the layout. It drops the notch to -1.10 dB at tt, code 3,
       on the extracted core in the fault check of ``signoff run
       signoff/legwin.toml``.
     - Fault bank_fixed_cap_missing on the notch row.
   * - 6
     - Every node settles from below, so a crossing measure finds nothing and
       voids settle_ns and power_mw.
     - medium
     - settle_ns comes from a time mask over the waveforms, 0 where nothing
       leaves the band, and power_mw is computed apart.
     - Reducer tests on monotonic, overshooting, never-outside and
       oscillating waveforms; row startup.
   * - 7
     - The switches' off capacitance narrows the trim span, and an unbiased
       off drain conducts at large output.
     - low
     - Units are sized counting the off capacitance, and each drain is pulled
       to vdd through about 50 kohm of rppd.
     - ``make trim`` over every corner of each process on the extracted core
       (codes 3 for tt, 1 for ss, 6 for ff). ``make linearity`` runs a
       single tone on the transistors at the ff, 1.08 V, 85 C crossing with
       code 6 and records P1dB and the lowest off-drain voltage (Crossings,
       section Transistor linearity). At 2.44 GHz the off drain stays at
       0.52 V or above up to -4 dBm available.
   * - 8
     - One cubic at in2 cannot give IIP3 in both bands.
     - medium
     - A cubic on each stage 2 gate drive, and one transistor two-tone per
       band beside the model's.
     - Rows iip3_low, iip3_high and model_agreement at every corner on the
       extracted core, from the model bench, whose two drive transfers and
       cubics are fitted at that corner. ``make linearity`` records the
       transistor two-tone of each band beside the model's IIP3 (Crossings,
       section Linearity).
   * - 9
     - CI time underestimated.
     - low
     - Estimate corrected.
     - ``.ci/run`` prints its wall time.

Second review
-------------

Each case was checked with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A
     - A core that never starts passes the start-up and power rows, because
       settle_ns compares each node only with its own final value. In the
       startup run at slow_cold, code 5, on a copy with the start-up injector
       removed, the core ended dead at 0.047 mW, inside the power row.
     - high
     - The start-up benches write the running .op at full supply, and the
       reducer compares the final node voltages and supply current with it.
       Beyond 10 mV or 5% it gives no settle time, so the row fails. The
       S21 rows at each corner show that this .op is the running state.
     - Rows startup_state and startup_supply; reducer tests on a dead core
       and on a supply mismatch.
   * - B
     - The 100 ns ramp starts the reference by itself and hides a weak
       start-up device. On a copy without the injector, the startup run
       started the core at tt, slow_hot and fast_cold (codes 3, 3 and 5). The
       startup_slow run also started it, at tt and slow_cold (codes 3 and 5),
       through leakage, so neither ramp proves the start-up device.
     - high
     - A 1 ms ramp runs at every corner beside the 100 ns ramp, and a third
       run holds the reference at zero current at full supply and releases
       it at t = 0, so only the start-up device can bring the core up.
     - Rows startup_slow_state, startup_slow_supply, startup_held_state and
       startup_held_supply at every corner; fault startup_device_missing
       (caught at three of four corners).
   * - C
     - The locked limits are of kind models, so nothing requires the rows to
       hold after extraction.
     - high
     - The drawn core gets its layout key in the models configuration with
       capacitance extraction, so every row, mismatch sample and fault runs
       on the extracted core. A configuration of kind analog adds DRC, LVS
       and S21 at 5.25 GHz on the extracted core.
     - Every row of ``signoff run signoff/legwin.toml``, and
       ``signoff run signoff/legwin_core.toml``.
   * - D
     - Stability and gain assume an ideal supply. In the sparam run at tt,
       code 3, with L3 of 3 nH and L4 of 1.2 nH, 1 nH and 0.5 ohm of supply
       route and no decoupling gave K of 1.55 against 2.79 on an ideal
       supply, and S21 at 2.44 GHz 2.1 dB higher.
     - medium
     - The core holds 20 pF of MIM decoupling with about 3 ohm of damping.
       The port table states 1 nH and 0.5 ohm as the largest supply
       impedance, and every bench feeds the supply through it.
     - Rows s21, s11, k_factor and delta at every corner on that supply.

Review of the first cut
-----------------------

The first transistor-level cut was reviewed against the drawing and sign-off
steps that follow it. Figures are from the runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Extraction changes the RF devices. signoff simulates each extracted
       RF finger as a device of its own with post-layout parameters, so the
       kit's per-instance gate resistance is divided by the finger count and
       the gate capacitance moves by 10 to 20%. On the finger-by-finger form
       of the first cut (sparam runs, codes 3, 4, 3 and 5) S21 rose 1.6 to
       2.6 dB, the worst S11 over 5.15 to 5.35 GHz at slow_cold rose from
       -8.90 to -7.70 dB and K at fast_cold fell from 1.91 to 1.64.
     - high
     - The design was retuned on the finger-by-finger form (L3 4.0 nH, L4
       1.5 nH, R1 about 320 ohm, R2 about 1 kohm), trading gain for match
       margin, and the first drawn stage was compared with that form before
       the core was drawn (design notes, Tuning for extraction and First
       drawn stage).
     - Every row of ``signoff run signoff/legwin.toml`` on the extracted
       core, and the table of each row on the schematic, the
       finger-by-finger form and the extracted core in the design notes.
   * - R2
     - The trim table was keyed by corner, so slow_cold and slow_hot took
       codes 4 and 3, while a die is trimmed once and then runs from -40 to
       85 C and 1.08 to 1.32 V.
     - medium
     - One code per process. ``make trim`` sweeps the eight codes over every
       locked corner of each process on the extracted core and keeps the
       code with the largest worst margin (tt 3, ss 1, ff 6).
     - The crossings of each process's code at 1.08 and 1.32 V and at -40 and
       85 C, in the crossings record.
   * - R3
     - Mismatch ran only at tt, while the weakest rows are at slow_cold.
     - medium
     - 30 fixed-seed mismatch samples of sparam at slow_cold on the extracted
       core run outside CI with the crossings.
     - The mismatch table of the crossings record: at slow_cold, code 1,
       S21 is 15.09 to 15.90 dB at 2.44 GHz and 13.30 to 14.22 dB at
       5.25 GHz, and S11 is -14.35 to -12.91 dB and -22.73 to -20.11 dB in
       the two bands over the 30 samples on the extracted core.

Second review of the plan
-------------------------

The plan for drawing, extraction, the model and CI time was reviewed a
second time with short runs on copies of the first cut.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A fault is planted in a copy of the project and its build. Once the
       core has its layout key, the rows simulate the extraction of the
       copy's GDS, so a patch to spice/ alone changes nothing that is
       simulated and the fault is not caught.
     - high
     - Each circuit fault's patch puts the same slip into the schematic and
       the layout script, with build = "make gds". The fixed bank capacitor
       leaves spice/trim_bank.spice and layout/trim_bank.py together, and
       ms1 leaves spice/reference.spice and layout/reference.py together.
     - The faults check of ``signoff run signoff/legwin.toml`` on the
       extracted core: the notch falls to -1.10 dB at tt, code 3, and the
       held start-up ends 549.2 mV from the running state at fast_cold,
       code 6 (3 of 4 corners dead).
   * - S2
     - Transients of the extracted core run far longer, because every RF
       finger is a device (344 MOS instances in the extracted core against 28 in the
       schematic).
     - high
     - The extracted function and slow start-up runs were timed on the
       drawn core and CI was budgeted from them (design notes, CI time).
       The transistor two-tones run outside CI.
     - The wall time that ``.ci/run`` prints.
   * - S3
     - The model cannot be fitted from the netlist it is compared with,
       because the extraction is one flat cell.
     - high
     - The model bench fits through the core's ports only, with rfin,
       rfout, gate2 and in2 driven in turn, and reads pgate by its flat
       extracted name or its schematic path, whichever the netlist holds.
     - Rows iip3_low, iip3_high and model_agreement at every corner on the
       extracted core. The bench was also run on the schematic at tt and
       slow_cold (design notes, Verilog-A model).
   * - S4
     - The layout fault cannot be caught by a capacitance extraction, which
       ties every ptap to one substrate node, and the kit's LU.b flags an
       N+ area only where no part of it is near a tie.
     - medium
     - The layout fault lives in the configuration of the drawn core, with
       build = "make gds", and is caught by the project's own LU.b measure
       as a command fault.
     - The faults check of ``signoff run signoff/legwin_core.toml``: with
       M1's tie strip gone the measure reports four N+ areas of M1, the
       worst 28.11 um from a tie, and exits 1.
   * - S5
     - As R1, from the side of the rows watched: gate resistance, Re(Zin)
       and S11 at 5.35 GHz move with extraction, not only Cgs.
     - high
     - As R1. The first drawn stage was compared on exactly those figures.
     - Rows s11_high and k_factor at every corner on the extracted core.

Review of the enable and sleep plan
-----------------------------------

The plan for the enable, the sleep clamps and the ESD diodes was reviewed
against the specification and the landed circuit with short ngspice runs of
the schematic on copies. The covering figures are from ``signoff run
signoff/legwin.toml`` on the extracted core, with codes 3 (tt), 1
(slow_cold, slow_hot) and 6 (fast_cold).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - ms2's gate was tied to vss, so the start-up pull-up conducts in
       every mode. With the planned clamps the schematic slept at 0.64 uA
       at tt and 1.10 uA at fast_cold, over the 1 uA row.
     - high
     - ms2's gate goes to en_b, so it is off in sleep, and a clamp holds
       start at vss.
     - The sleep current row at every corner: 0.131, 0.059, 0.251 and
       0.089 uA at tt, slow_cold, slow_hot and fast_cold.
   * - E2
     - Once ms2 is gated, leaving the start clamp out leaves start near vss
       and the sleep current low at every corner, so the first planned
       enable fault escapes.
     - medium
     - The enable fault ties the bank pull-ups straight to vdd (the en
       switch left out), in the schematic and the layout script, with
       build = "make gds".
     - The faults check of ``signoff run signoff/legwin.toml``: the fault
       draws 19.7 to 59.2 uA in sleep and fails the sleep current row at
       every corner.
   * - E3
     - In sleep R1 and R2 still join rfin to rfout through the coupling
       capacitors, so the isolation is about -23 dB and not better, near
       the -20 dB row.
     - medium
     - The plan figure is about -23 dB; a shunt switch from in2 to vss is
       added if the extracted core leaves under 2 dB.
     - The isolation rows at every corner: at worst -26.43 dB at 2.44 GHz
       and -26.39 dB at 5.25 GHz (fast_cold), 6.4 dB of margin, so no shunt
       was added. The schematic reads -24.01 and -22.12 dB there.
   * - E4
     - The ESD diode pair adds about 55 fF per RF pin, not 30 to 35 fF.
     - low
     - The plan takes 55 fF per pin and the trim table is swept again with
       the diodes in.
     - ``signoff run signoff/legwin.toml`` with the diodes drawn (extracted
       core, codes 3, 1, 1 and 5) meets every row at every corner and in the
       30 mismatch samples, and ``make trim`` swept the eight codes again
       with them (ff moved from code 6 to 5). The pair is 54.7 fF per pin
       from the model, and its own metal adds 32.8 fF on rfin and 34.1 fF on
       rfout in the extraction.

Review of the drawn core
------------------------

Two faults of the drawn core were found while checking it, not by design
review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4
     - signoff builds the fault copies side by side, and the kit's PCell
       library writes each preprocessed module to the shared temporary
       folder and deletes it after loading, so a build could stop with
       "SG13_dev has no PCell cmim" and the faults check fail by chance.
     - high
     - Each KLayout run of the Makefile sets TMPDIR to a folder inside its
       own build folder.
     - Six clean clones building ``make gds`` at once: 14 of 156 builds
       failed in 26 rounds before the change and 96 of 96 built in sixteen
       rounds after it (design notes, Failures and fixes); the faults check
       of both configurations in CI.
   * - R5
     - The lumped inductor subcircuit was named inductor, a kit device
       name, so the drawn core's run counted four kit devices that are in
       no layout.
     - low
     - The subcircuit is named lumped_inductor.
     - ``signoff run signoff/legwin_core.toml`` prints no such note.

Review of the low-gain plan
---------------------------

The plan for the low-gain mode was reviewed against the specification with
ideal shunts on the schematic before the block was drawn. The covering
figures are from ``signoff run signoff/legwin.toml`` on the extracted core
with the drawn block, codes 3 (tt), 2 (slow_cold, slow_hot) and 5
(fast_cold).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With about 27 ohm at in2 and 80 ohm at in1 the step at 5.25 GHz was
       only 5 to 6 dB. In2's load is mostly reactive there, and the lower
       stage 1 gain cuts gate1's Miller capacitance, so gate1's peaking
       rises and gives back 3.8 dB. The 4 pF coupling capacitor is 16 ohm
       at 2.44 GHz, not small against 27 ohm.
     - high
     - The input shunt moves behind L3 to gate1 (about 66 ohm), where it
       damps the peaking, and the load shunt is about 24 ohm at in2, each
       with its capacitor's reactance counted (8 and 3 pF). L3 is retuned
       to 3.4 nH with the drawn gate shunt off on gate1.
     - The gain step rows at every corner: at worst 11.41 dB at 2.44 GHz
       and 13.13 dB at 5.25 GHz (slow_hot), 12.57 / 14.38 dB at tt.
   * - L2
     - With the planned shunts at in1 a tt single tone lost 0.93 dB at
       2.44 GHz and 2.28 dB at 5.25 GHz between -30 and -10 dBm, because
       in2 and gate1 still swing past stage 2's and stage 1's compression.
     - high
     - Fixed by L1's placement: with gate1 damped, gate1 follows in1.
     - The low-gain compression rows at every corner: at worst 0.69 dB at
       2.44 GHz and 0.34 dB at 5.25 GHz (slow_hot).
   * - L3
     - With the input shunt's gate on low_gain_b the shunt is on in high
       gain, and no S11 or S21 row catches it on the extracted core.
     - medium
     - The planted fault puts the gate shunt's switch gate on low_gain_b in
       the schematic and the layout script (build = "make gds"), and the
       gain step row catches it.
     - The faults check of ``signoff run signoff/legwin.toml``: the faulted
       core fails gain_step_high at every corner, with a step at 5.25 GHz of
       -5.21 to -4.58 dB.
   * - L4
     - A shunt at gate1 injects its noise at the peaked gate, and a
       resistive step costs about as much NF as it takes gain, so a 10 dB
       low-gain NF row cannot be met (8.77 to 12.79 dB with ideal shunts).
     - medium
     - The row is NF at most 14 dB in low gain at every corner, because the
       radio selects low gain only when the signal stands well above
       sensitivity.
     - The low-gain NF rows at every corner: at worst 9.63 dB at 2.44 GHz
       and 12.50 dB at 5.25 GHz (slow_hot).

Review of the spiral plan
-------------------------

The plan for drawing the inductors as the kit's spirals and signing off the
amplifier as one macro was reviewed against signoff's flow and the kit's
PCell before the macro was drawn. S3 and S4 of that review belong to the
model for every mode and are not covered here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Magic sees each spiral as a wire and joins its terminals, so seven
       nets become three, and a route's series inductance would be an ideal
       element, which signoff refuses in a schematic and in an extracted
       netlist.
     - high
     - scripts/pex.py cuts each spiral to its terminal stubs before Magic's
       extraction and puts the device back between the nets, with its
       crossing, oxide and substrate branches as elements of their own.
       signoff's lvs of the macro runs the kit's KLayout deck, which
       extracts inductor2. Each spiral sits with its terminals on the core's
       pins, about 5 um away. One spiral went through signoff in a test
       cell first.
     - The lvs and pex checks of ``signoff run signoff/legwin_macro.toml``
       in CI (85 devices and 9 ports match), and ``make spiral_cell``,
       which ends SIGNOFF PASS (design notes, Spirals and the macro).
   * - S2
     - A closed substrate-tie ring around a spiral is a shorted turn, which
       neither the capacitance extraction nor the spiral model sees.
     - high
     - The ties beside the spirals are ptap1 strips in the gap between the
       core and each keep-out, broken at every feed line, on one Metal1
       line that is a tree joined to vss at one point, so no tie closes a
       turn around a spiral.
     - The macro's picture (doc/legwin.png) and the project's LU.b measure
       on build/gds/legwin.gds in ``make rules``, clean.
   * - S5
     - At the PCell's 2.1 um space, adjacent turns wider than 5 um run in
       parallel for more than 50 um, which breaks the project's own 5 um
       rule beside wide TopMetal2.
     - high
     - Every spiral has 5 um between turns, so the rule holds as written
       with no exemption for the inductor area.
     - The project's wide-line measure on build/gds/legwin.gds in ``make
       rules``, clean, and the spiral lines of spice/legwin.spice, all at
       s = 5 um.
   * - S6
     - The macro's documents kept the earlier core's bond wires, left vss's
       ground unstated and gave no largest input.
     - high
     - Pads at the die, vss joined directly, low gain above -20 dBm.
     - Datasheet, Assembly, Operating conditions, Gain modes; no bench.
