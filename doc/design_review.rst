Design review
=============

Five reviews of vreg filed the findings below. The first two read the first
design, the third read the architecture as the second review changed it, the
fourth read the settling benches and the split of the protection's work, and
the fifth read the repair of the benches' operating point and the work items of
the protection's cells and the whole layout.
Each finding is listed with the case that fails without its fix and with the
test that must catch it if it returns.

The device tables (``pomgen tables``, doc/device-tables.md with its checks)
and the sizing of the regulation loop (``pomgen size``, doc/sizing/vreg.md)
are built. Every cell of the loop is drawn at its sized values (vreg_pair,
vreg_mirror, vreg_sink, vreg_stage2, vreg_pass, vreg_divider, vreg_cff,
vreg_cpb and vreg_bias), and signoff runs their DRC, LVS, extraction and LEF
checks. The regulator vreg is not laid out whole yet. ``make guards`` checks the
guard ring and the dummies of every matched row from each cell's GDS and
netlist, and the guard_ring_deleted fault fails it. The protection
(comparator, start-up path, soft start, M3 and its pull-up) is not built yet.

The divider is drawn in res_xhigh_po and sized from the res_xhigh_po tables and
its mismatch fit. RB stays in res_high_po, the kind of R3. signoff runs ngspice
with ``set ngbehavior=hsa``, and in that mode every point of a DC sweep of this
loop falls back to gmin stepping. With the behavioural body of the res_xhigh_po
divider, that stepping lands on points that are no solution of the circuit or
overflows in the body equation (pomgen and the protected 1.8 V regulator,
Verification, Testbenches). The regulation and dropout benches therefore settle
the loop in a transient instead of a DC sweep. The loop-gain, PSRR and
load-step benches keep their 2 mV guard, now against the VOUT of a settled
transient. pomgen's own operating points are reached outside that mode by one
DC sweep per corner, which raises VIN at no load, then raises the load, and
then lowers VIN at full load. pomgen's capacitance and AC runs start from a
nodeset of every node of such a point. At tt, ``make test`` compares signoff's
regulation figures with those of pomgen's own DC sweep (``pomgen crosscheck``)
and fails when they differ by more than 0.5 mV or 1 uA, the tolerances
signoff_voltage and signoff_current of design/vreg.toml.

The rows of the loop run through signoff on the schematic at the seven locked
corners, with 40 mismatch samples where the row asks: vout_low, vout_high,
mc_vout_low, mc_vout_high, dropout, pm, iq, and the stretch rows psrr and
droop. Each stands on the pending list only because the layout is missing, and
its item ``ROW/schematic`` (for example ``dropout/schematic``) fails CI when
the schematic misses the row. The pass_quarter_width fault
(tests/faults/pass_quarter_width.patch) is built and fails the dropout row.
Every transistor line gives its fingers as both mult and m, because the kit's
transistor subcircuits take the mismatch of a device from mult alone.

Each covering test below that is not built yet, or that runs only on the
schematic, stands on the pending list under the key given, where a key ending
in an asterisk covers every row whose name begins with it. Finding 8 of the
first review is covered by the CI step-time record, doc/ci-times.md, and has no
key.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 16 30 8 24 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One OTA stage cannot drive the pass gate.
     - At 20 mA, 0.68 uF and ss, 125 C the pole bound holds the OTA gain to
       23 to 30, which leaves 33 to 63 mV of static error. An OTA with 40 dB
       of gain moves the gate pole down to 35 to 88 kHz, below an f_u of 390
       to 515 kHz, and the phase margin falls to 6 to 28 degrees.
     - serious
     - The error amplifier has two stages. The OTA drives M5, M5 feeds the
       diode MD, and MD mirrors into the pass device at about 1:100. The only
       high-impedance node then carries about 80 fF.
     - The pm, vout_low and vout_high rows at every corner, the mc_vout rows
       at ss, 125 C, and the predicted against measured f_u and phase margin
       in the sizing report. The sizing report's comparison is built
       (doc/sizing/vreg.md, Predicted and measured). The rows run on the
       schematic at every locked corner, the mc_vout rows with 40 samples at
       tt and ss, 125 C, and stand on the pending list for the layout
       (``vreg:spec:pm``, ``vreg:spec:vout_low``,
       ``vreg:spec:vout_high``, ``vreg:spec:mc_vout_low``,
       ``vreg:spec:mc_vout_high``).
   * - 2
     - A narrow res_xhigh_po R3 cannot meet the short bound and the restore
       together.
     - The resistor body spreads by a factor of 2.01 over the corners, and a
       short body loses up to 40 % of its value at 5.4 V. An R3 set for 5 mA
       at 5.5 V is 2.12 kOhm at ss, -40 C, where the reset load holds VOUT at
       1.24 V, below the release level. An R3 set for the restore lets 5.7 to
       8.3 mA into a short.
     - serious
     - R3 is drawn in res_high_po, or in res_xhigh_po at least 5.7 um wide.
       pomgen simulates it at its own width and bias (5.4 V and 1.5 V) in the
       ll and hh sections and logs both bounds.
     - The short_current, startup_time and release_time rows at every
       corner, and a pomgen test of the R3 bounds. Not built yet
       (``vreg:spec:short_current*``, ``vreg:spec:startup_time*``,
       ``vreg:spec:release_time*``, ``pomgen:sizing:report``).
   * - 3
     - The divider's mismatch alone can fill the output band.
     - With 4.64 %um for res_xhigh_po, a 30 kOhm segment 0.35 um wide varies
       by 3.9 % and moves VOUT by 3.4 % at 3 sigma, more than the 3 % band.
     - serious
     - Resistor mismatch is fitted in the tables, and every divider segment
       has at least 20 um2, which keeps the divider's share to 13 mV at
       3 sigma. As built, the six res_xhigh_po segments have 35.8 um2 each,
       and the divider's share is 12.1 mV (doc/sizing/vreg.md, Equation
       log, divider).
     - The mc_vout_low and mc_vout_high rows, and a pomgen test that checks
       the fitted mismatch against a second Monte Carlo run. The check is
       built: every build of the tables holds the res_xhigh_po fit against
       a Monte Carlo run of a 2.85 by 7 um area left out of it
       (doc/device-tables.md, Checks, run mismatch_held_out). pomgen's tests
       fail a segment just under its area and a divider share just over its
       budget (tests/size.rs). The rows run on the schematic with 40 samples
       at tt and ss, 125 C, and stand on the pending list for the layout
       (``vreg:spec:mc_vout_low``, ``vreg:spec:mc_vout_high``).
   * - 4
     - The device tables see every resistor and capacitor at nominal.
     - The kit's tt, ss, ff, sf and fs sections all load nominal passives,
       while signoff pairs each corner with high or low ones. An R3 set for
       4.93 mA at pomgen's ff, 125 C draws 5.7 mA at the sign-off corner.
     - serious
     - Passives are measured in the hh, ll and tt sections, and every part is
       sized at the pairing that signoff runs.
     - A pomgen test that the ll sheet resistance lies below tt and the hh
       one above it, and the short_current row. The test is built: every
       build of the tables checks ll < tt < hh for each width of res_high_po
       and res_xhigh_po at -40, 27 and 125 C (doc/device-tables.md, Checks).
       The short_current row is not built yet
       (``vreg:spec:short_current*``).
   * - 5
     - The trip testbench cannot see swapped comparator inputs.
     - With the inputs swapped the pass device is off at 1.5 V and turns on
       near 1.2 V. A bench that looks for any change of state reads about
       1.20 V and passes. A bench that looks for a falling current finds no
       edge and voids the run, which catches nothing.
     - serious
     - vtrip_v is VOUT where the input current falls through 10 mA on the
       falling sweep. When no such edge occurs the bench prints 0.9 V, which
       fails the row.
     - The comparator_swapped fault against the trip row. Not built yet
       (``pomgen:fault:comparator_swapped``, ``vreg:spec:trip*``).
   * - 6
     - A DC testbench at 20 mA can settle in the protected state.
     - With the full load attached the protected state is a valid solution
       (VOUT 0.14 to 0.42 V into 90 Ohm), and gmin and source stepping both
       reach it, so a correct design could fail the vout, dropout, pm and
       psrr rows. With an ideal current sink nothing clamps VOUT and the run
       may not converge.
     - serious
     - DC benches load the output with resistors and set
       .nodeset v(vout)=1.8 and v(vsense)=1.8, or they reach full load by a
       short transient from the reset load. As built, the resistive load is
       attached only to a regulating output, and the loop-gain, PSRR and
       load-step benches compare their operating point with the VOUT of a
       settled transient and print a failing figure where the two differ by
       more than 2 mV.
     - The stand-in tests of the benches (tests/benches.rs), which run the
       regulation and loop-gain decks on stand-ins of ideal elements, and
       the pass_quarter_width fault, which fails the dropout row. Both are
       built.
   * - 7
     - The window faults would stop in pomgen's own check.
     - A patch that moves VBH through the sizing fails the window check in
       make, so signoff never runs the window rows, and a failed build counts
       as no catch. At VIN = 2.7 V VBH reaches only about 2.55 V, so the
       fault above the window shows only at 5.5 V.
     - serious
     - Both faults patch the drawn MR in the generator, downstream of sizing,
       and rebuild only the views. The window rows run at 2.7 V and 5.5 V.
     - The vbh_below_window and vbh_above_window faults against window_low
       and window_high. Not built yet (``pomgen:fault:vbh_below_window``,
       ``pomgen:fault:vbh_above_window``, ``vreg:spec:window_low*``,
       ``vreg:spec:window_high*``).
   * - 8
     - CI would run past 60 minutes.
     - A fault copy that reran make would repeat the 3 min schematic
       re-simulation before its extraction, which adds 24 to 30 min. A trip
       row that carried its mismatch samples would repeat 47 runs for one
       fault.
     - serious
     - Faults rebuild only the views, trip and mc_trip are separate rows, and
       CI is timed on two cores with the time of every step recorded.
     - The step times of a two-core run of the CI script, kept in the CI
       step-time record doc/ci-times.md.
   * - 9
     - The hand-over from the start-up path to the loop overshoots.
     - M3 opens at 1.22 V while FB is at 0.81 V, and the OTA turns the pass
       device fully on. At ff, -40 C, 5.5 V and 0.68 uF about 0.13 to 0.18 uC
       arrives beyond 1.8 V and VOUT peaks near 2.0 V, above the 1.95 V to
       which the kit's 1.8 V cells are characterised.
     - serious
     - A soft start holds the OTA's reference input at FB while the
       protection is asserted and lets it rise to VREF through about 100 us
       on release.
     - The startup_peak and release_peak rows at 0.68 uF and every corner.
       Not built yet (``vreg:spec:startup_peak*``,
       ``vreg:spec:release_peak*``).
   * - 10
     - The weakest PMOS by measured threshold is sf at 125 C, not ss.
     - A pass device sized at ss would be short of width at sf, 125 C, where
       the threshold magnitude is 0.84 V.
     - minor
     - The pass device is sized at sf, 125 C, and corners are picked from
       measured thresholds. The dropout row runs at 2.7 V at every corner.
     - The dropout row and the threshold columns of the device tables. The
       thresholds are built (doc/device-tables.md, Thresholds), and every
       build of the tables checks that fs has the highest NMOS threshold at
       -40 C (Checks). The pass device is sized at sf_hot
       (doc/sizing/vreg.md, Design). The dropout row runs on the schematic
       at 2.7 V at every locked corner and stands on the pending list for
       the layout (``vreg:spec:dropout``).
   * - 11
     - The pass gate bottoms near 0.5 V at ss, 125 C, not near 0.35 V.
     - The pass device has less gate drive at dropout than the first
       estimate assumed.
     - minor
     - The factor of two in width absorbs the loss. A pass device at a
       quarter of the width still delivers only 9 to 12 mA, so that fault
       still fails dropout.
     - The dropout row and the pass_quarter_width fault. The fault is built
       (tests/faults/pass_quarter_width.patch) and fails the dropout row.
       The dropout row runs on the schematic and stands on the pending list
       for the layout (``vreg:spec:dropout``).
   * - 12
     - MR at 1 uA needs a W/L far below that of M2.
     - The threshold changes with width, so a table with one finger width
       would misstate the threshold of MR or of M2 and shift the window.
     - minor
     - The device tables hold finger widths of 1, 4 and 20 um.
     - The window rows and the check of the window against the replica's
       threshold. The device tables that both read hold the three finger
       widths (doc/device-tables.md). The check and the rows are not built
       yet (``pomgen:check:window``, ``vreg:spec:window_low*``,
       ``vreg:spec:window_high*``).
   * - 13
     - ngspice applies no temperature coefficient to the res_xhigh_po body.
     - A flat curve over temperature in the tables or the datasheet would be
       read as a property of the resistor rather than of its model.
     - minor
     - The tables and the datasheet show the body flat over temperature and
       state the reason.
     - The passive tables and the datasheet. The passive tables are built
       and show the res_xhigh_po sheet resistance flat from -40 to 125 C in
       each section (doc/device-tables.md, Passives), but they do not state
       the reason yet. The datasheet is not written yet
       (``pomgen:view:datasheet``).
   * - 14
     - A testbench's own default for a parameter overrides the value from
       signoff.
     - The later .param wins, so a deck with its own default runs at that
       value whatever condition signoff supplies.
     - minor
     - Decks set no default for a row's parameter.
     - Every testbench row, each of which runs at conditions that signoff
       supplies. The five benches of the loop (regulation, dropout, loopgain,
       psrr, loadstep) set no default for a row's parameter, and their rows
       run on the schematic. The benches of the other rows are not built
       yet (every ``vreg:spec`` key on the pending list whose reason names a
       missing testbench).

Second review
-------------

The second review filed three cases from reading the first design. Cases 1 and 2 were
simulated with plain study decks at tt and 27 C, with the kit's
nfet_g5v0d10v5 and pfet_g5v0d10v5 models and ideal sources elsewhere. Case 3
needs parts that are not built, so it rests on a hand estimate. All three held
for the first design.

.. list-table::
   :header-rows: 1
   :widths: 4 20 38 38

   * - No.
     - Case
     - What the study showed
     - What follows
   * - 1
     - The five-transistor OTA rests about 1.1 V below VIN while M5 needs
       about 1 V, so the loop's static error grows with VIN.
     - From 2.7 to 5.5 V, VOUT rises by 16.6 mV at zero load and by 18.9 mV
       at 20 mA (supply_offset_five_transistor). That exceeds the 15 mV
       budget for static error on its own. The error is smaller than the
       case's estimate because the OTA's gain at its operating point is 132
       to 293, not 60 to 90. The current-mirror OTA cuts the supply term to
       1.3 mV at zero load and 3.3 mV at 20 mA, and VOUT stays within 1.794
       to 1.807 V (supply_offset_current_mirror). Both loops have the correct
       polarity.
     - The error amplifier becomes the current-mirror OTA, and vreg_mirror is
       drawn as its PMOS load. The NMOS sink mirror is sized so that the
       OTA's output rests in the middle of the gate swing of M5. The supply
       term enters the error budget, and the sizing checks A1 and the poles
       of the added mirror nodes again, which the study did not simulate.
       The vout_low and vout_high rows cover VIN from 2.7 to 5.5 V and catch
       the case. They run on the schematic at every locked corner and stand
       on the pending list for the layout (``vreg:spec:vout_low``,
       ``vreg:spec:vout_high``).
   * - 2
     - A comparator at its allowed offset releases at 1.28 V, which the
       start-up path reaches late or never, and no row runs the start-up
       with offset.
     - With about 0.1 V across M2, VOUT reaches 1.22 V after 4.66 ms and
       1.28 V only after 8.06 ms, and it settles at 1.282 V. With about
       0.2 V across M2 it reaches 1.22 V after 5.62 ms and never reaches
       1.28 V, settling at 1.236 V (startup_offset). M2 acts as a source
       follower whose overdrive shrinks as VOUT rises, so its drop grows and
       the outcome is worse than the case's estimate.
     - R3 and M2 are to be sized so that VOUT passes 1.28 V within 5 ms at
       2.2 uF and 2.7 V with the overdrive of M2 falling as VOUT rises. If
       the spread of R3 leaves no room, the start-up path uses a regulated
       current. A start-up row with the comparator at its 3-sigma release
       offset, startup_time_mc, catches the case. Not built yet
       (``vreg:spec:startup_time*``).
   * - 3
     - While VREF is still near 0 V, the comparator and the OTA pair are cut
       off, M3 may be open and the gate of M5 floats. Half a milliampere in
       M5 would put about 50 mA into a shorted output.
     - Not simulated, because the comparator, M3 and the reference are not
       built. The 50 mA is the case's own hand estimate. The first design has no
       element that holds M3 on before VREF is valid, every bench uses an
       ideal reference, and the short bench runs only operating points.
     - M3 must be on by default until VREF and the comparator's bias are
       valid, for example through a pull-up on its gate that the live
       comparator overrides. A bench powers up into a short with VREF rising
       after VIN, and its supply current must stay below 5 mA throughout.
       short_current_powerup catches the case. Not built yet
       (``vreg:spec:short_current*``).

Study results
-------------

The study decks are kept in benches/vreg/studies. Their run script writes the
kit's model line from PDK_ROOT into one folder per deck under build/studies and
runs ngspice there in batch mode with one thread.

Both amplifier decks close the loop through M5 (4/1 um), MD (8/0.5 um) and a
pass device of 800/0.5 um, with an NMOS pair of 20/2 um, an ideal 10 uA tail,
an ideal 60 kOhm and 120 kOhm divider, 1 uF with 10 mOhm and an ideal 1.2 V
reference. Every load and mirror device of the OTAs is 20/2 um except the
current-mirror OTA's NMOS sink pair, which is 1/2 um so that it rests near
1.26 V at 5 uA.

.. list-table:: Error amplifier, tt, 27 C
   :header-rows: 1

   * - VIN
     - Load
     - VOUT, five-transistor
     - FB offset, five-transistor
     - VOUT, current-mirror
     - FB offset, current-mirror
   * - 2.7 V
     - 0 mA
     - 1.8059 V
     - 3.9 mV
     - 1.8058 V
     - 3.9 mV
   * - 2.7 V
     - 20 mA
     - 1.7968 V
     - -2.1 mV
     - 1.7938 V
     - -4.1 mV
   * - 5.5 V
     - 0 mA
     - 1.8225 V
     - 15.0 mV
     - 1.8071 V
     - 4.7 mV
   * - 5.5 V
     - 20 mA
     - 1.8158 V
     - 10.5 mV
     - 1.7971 V
     - -1.9 mV

Each deck also sweeps FB on an open-loop copy of its OTA. The gate of M5
falls as FB rises in both, with a slope at the operating point of -132 to -293
for the five-transistor OTA and -86 to -225 for the current-mirror OTA.

The five-transistor OTA's mirror node sits at 1.54 V for VIN = 2.7 V and at
4.35 V for VIN = 5.5 V, while the gate of M5 spans 0.62 to 1.99 V over the
four conditions. With this unsized M5 that span is about twice the 0.6 V swing
from which the first design derives A1 of at least 60.

The current-mirror OTA still shows a small supply term, and it comes from the
second stage. The gate voltage that M5 needs for 20 mA falls from 1.99 V to
1.71 V as VIN rises, because the pass device then has a larger drain-source
voltage than MD, and the rest point of the sink mirror rises by about 40 mV.
Each shift reaches FB divided by the OTA's gain.

The start-up deck ramps VIN to 2.7 V in 10 us and drives the gate of M2 from
an ideal VBH of 2.34 V, which is VREF plus the 0.84 V threshold of M2 plus
0.3 V. M2 has its body tied to its source. R3 is 1.7 kOhm, the output carries
2.2 uF and the 1.8 kOhm reset load, and the transient runs for 20 ms.

.. list-table:: Start-up path, tt, 27 C, VIN = 2.7 V
   :header-rows: 1

   * - M2
     - Drop at VOUT = 1.2 V
     - VOUT reaches 1.22 V
     - VOUT reaches 1.28 V
     - Final VOUT
   * - 90/0.5 um
     - 0.123 V at 0.81 mA
     - 4.66 ms
     - 8.06 ms
     - 1.282 V
   * - 58/0.5 um
     - 0.230 V at 0.75 mA
     - 5.62 ms
     - not within 20 ms
     - 1.236 V

Review of the changed architecture
----------------------------------

The second review's cases changed three parts of the design. The error
amplifier is the current-mirror OTA, a pull-up holds M3 on by default, and R3
is the source resistor of a current source that sets the start-up current. A
plain R3 from VIN would have to lie between 1.09 and about 1.6 kOhm over the
corners, a spread of 1.47, while res_high_po alone spreads by 1.45 between ll,
-40 C and hh, 125 C. The third review worked through these parts by hand
calculation against the requirements, the limits and the architecture, and ran
no simulation.

The pole check of finding 2 is built with the sizing, and the pm row of
finding 2 runs on the schematic at every locked corner. Every other covering
test below is not built yet. Each stands on the pending list under the key
given.

.. list-table::
   :header-rows: 1
   :widths: 4 16 30 8 24 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The start-up stack has no headroom if R3 keeps a large value.
     - With the measured body of 1452 Ohm at 1.5 mA, R3 alone drops 2.18 V,
       and the release at 1.28 V then needs VIN near 4 V.
     - serious
     - R3 is sized for a drop of about 0.5 V, a few hundred ohms made of
       parallel segments of the measured body. pomgen logs the headroom of the
       stack at 2.7 V at every corner.
     - The startup_time row at every corner and the start-up reach row of
       finding 4. Not built yet (``vreg:spec:startup_time*``, whose reason
       names the reach row).
   * - 2
     - An upper bound of 90 on A1 cannot hold.
     - The gm of the weak-inversion pair rises by a factor of 1.71 from 125 C
       to -40 C on a flat bias, and the study measured a gain of 86 to 225 at
       tt alone, so an A1 of 60 at ss, 125 C is at least 103 cold. With A1
       near 225 the first-stage pole falls toward f_u, and the phase margin at
       ff, -40 C, 5.5 V, 20 mA and 0.68 uF drops to about 32 to 41 degrees
       before CFF.
     - serious
     - The bound on A1 is the pole condition 1/(2 pi Rout C1) >= 3 f_u itself,
       with Rout from the device tables, checked at every corner at 20 mA
       and 0.68 uF, ff, -40 C, 5.5 V among them. The lower bound is the
       static error predicted at every corner, input and load, which takes
       the place of the fixed A1 of 60 at ss, 125 C.
     - The sizing report doc/sizing/vreg.md, which logs both conditions with
       the corner that binds each, and compares the first-stage pole, A1 and
       f_u predicted from the device tables with those measured in ngspice
       on the sized schematic at the typical corner and at ff, -40 C, 5.5 V,
       at 0 and 20 mA and 0.68 and 2.2 uF. ``make`` fails when a pair
       differs by more than the report's tolerance for its kind. The pm row
       runs on the schematic at every locked corner and stands on the
       pending list for the layout (``vreg:spec:pm``).
   * - 3
     - A DC short testbench cannot judge a removed M3, and no testbench
       exercises the pull-up.
     - In a DC short the soft start holds the OTA's reference input at FB,
       which is 0 V. The OTA is then off and leakage or gmin sets the gate of
       M5, so a copy without M3 passes or fails by accident.
     - serious
     - The short testbench is a transient from regulation into a hard short,
       read after the trip has settled. A power-up case ramps VIN to 5.5 V in
       10 us into a short with VREF held at 0 V for 1 ms. A further fault,
       added by the project, removes the pull-up.
     - The short_current and short_current_powerup rows, the switch_removed
       fault and a fault that removes the pull-up. Not built yet
       (``vreg:spec:short_current*``, whose reason names the pull-up fault,
       and ``pomgen:fault:switch_removed``).
   * - 4
     - No corner testbench starts up against the 1.28 V release.
     - Without mismatch the corner testbenches release at about 1.22 V, so a
       start-up path that tops out at 1.25 V passes every corner while a part
       at +3 sigma offset never starts. Raising VREF does not imitate the
       offset, because VBH follows it.
     - serious
     - A start-up reach row holds VSENSE at 1.0 V, so the protection stays
       asserted and only M2 drives VOUT into the reset load and 2.2 uF. VOUT
       must pass 1.28 V within 4.7 ms at every corner.
     - The start-up reach row and the startup_time_mc row. Not built yet
       (``vreg:spec:startup_time*``).

The review also filed these minor findings:

- The current-mirror OTA draws twice its tail current, about 19 uA rather than
  11 uA, and the standing current of the pull-up was missing from the budget.
  The quiescent current then comes to about 70 uA at ff, 125 C, against the
  limit of 100 uA.
- The voltage across R3 must come from the bias current through a resistor of
  the same kind as R3, because otherwise the start-up current follows the
  corner of the other resistor.
- The PMOS current source and M2, with a W/L near 840 for 1.5 mA at -40 C, are
  large and were missing from the area table. The leakage of M2 at 1.8 V,
  125 C and 5.5 V must stay below the divider current.
- The pull-up moves the comparator's trip by about 11 mV at -40 C for a
  current ratio of 0.2, so it is sized small against the comparator's output
  stage.
- The start-up path must deliver about 1.5 mA at 1.28 V, because 1.0 mA takes
  4.9 ms to get there and leaves no time for the soft start.

Review of the settling benches and the protection's work
--------------------------------------------------------

The regulation and dropout benches changed from DC sweeps to settling in a
transient, for the reason given in the architecture (pomgen and the protected
1.8 V regulator, Verification, Testbenches), and the protection's work was
split into its sizing and its wiring. The fourth review worked through these
parts by hand calculation against the requirements, the architecture, the work
items and the project as it stood, and ran no simulation.

The full-load points of the sizing, reached with VIN first, are built in
``pomgen size``. The CI step-time record of finding 3 exists and has no key.
Every other covering test below is not built yet and stands on the pending
list under the key given.

.. list-table::
   :header-rows: 1
   :widths: 4 16 30 8 24 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - pomgen's own full-load points settle in the protected state once the
       protection is wired in.
     - With the 90 Ohm load fixed before VIN is swept from 0 V, as the
       sizing's DC runs first had it, VSENSE sits near 0.14 V at 20 mA,
       where 1.5 mA of start-up current flows into 90 Ohm. The comparator
       then keeps the pass device off, and the dropout and 20 mA
       static-error pairs fail. Source stepping raises VREF with VIN and
       reaches the same state.
     - serious
     - pomgen reaches every full-load point as the benches do, with VIN
       raised at no load first and the load attached after it. A test holds
       a 20 mA point of the protected netlist inside the band.
     - That test and the sizing's dropout pair. ``pomgen size`` reaches its
       full-load points VIN first, in one sweep per corner, and the dropout
       pair stands in doc/sizing/vreg.md (Predicted and measured, VOUT at
       dropout, run dc_sf_hot). The test on the protected netlist is not
       built yet (``pomgen:sizing:report``).
   * - 2
     - Fixed holds are too short once start-up comes first.
     - A start-up path that just meets the start-up reach row, at about
       1.0 mA, releases about 1.5 ms after power-up into 1 uF with no load.
       A 2 ms hold at 2.7 V then reads VOUT while it still rises by about
       13 mV/ms under the soft start and the no-load loop, whose time
       constant is 0.37 ms at ss, 125 C.
     - serious
     - Each settling bench finds the release in its own run and fails where
       none occurs. It reads only after five soft-start and five no-load
       loop time constants beyond the release.
     - The loop rows on the protected schematic at every corner. The rows
       run now on the schematic without the protection. Their runs with it
       are not built yet (``vreg:spec:vout_low``,
       ``vreg:spec:vout_high``, ``vreg:spec:mc_vout_low``,
       ``vreg:spec:mc_vout_high``, ``vreg:spec:dropout``,
       ``vreg:spec:pm``, ``vreg:spec:iq``).
   * - 3
     - The CI budget counted 35 transients.
     - With the protection the benches run about 350 times, 240 of them
       mismatch samples, for about 1,750 CPU seconds on the schematic, and
       the fault check has seven entries. CI then stays under 60 minutes
       only if an extracted transient costs at most about 1.7 times its
       schematic run.
     - serious
     - The CI budget is recomputed, each transient stops once its figure is
       read, the time of each bench is recorded, and the ratio of an
       extracted run's time to its schematic run's is measured at the first
       whole layout.
     - doc/ci-times.md, which holds the step times of a two-core run of the
       CI script with the settling benches and the time of one run of each
       bench at each corner. The ratio of extracted to schematic runs waits
       for the whole layout (``pomgen:cell:vreg``).

The review also filed this minor finding:

- The input current read along a 1 ms ramp includes C dVOUT/dt, about 2.9 uA
  at tt, against the 1 uA tolerance of the cross-check, so the bench leaves
  out the output capacitor's current.

Review of the operating-point repair and the next cells
-------------------------------------------------------

A random fault draw (seed 20261230) on copies of the built netlists of 46a4a50
showed that the loop-gain, supply-rejection and load-step benches' fresh
``op`` lands on points that are no solution the settled transient reaches on a
nearby design. With one half of the input pair 10 % wider, a benign change,
every settled transient stayed inside the band, while under signoff's
``set ngbehavior=hsa`` the ``op`` of 6 of the 28 loop-gain runs, one
supply-rejection run and one load-step run landed at VOUT 2.66 to 5.2 V or
overflowed, and the 2 mV guard voided them. The fifth review read the repair
and the work items of the protection's cells and the whole layout by hand
calculation and signoff's help, and ran no simulation.

The repair is built. Each ac run of the loop-gain and supply-rejection benches
is linearised at the settled transient's last point from a nodeset of every
node, which benches/vreg/linearise.sh writes into the circuit's own listing in
the same run, and the load step runs on from the settled hold in one
transient (README, Testbenches). Findings 1 and 2 belong to the window bench,
which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 16 30 8 24 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - draw
     - A fresh ``op`` of the closed loop voids runs on a nearby design.
     - One half of the input pair 10 % wider (mfb W = 10.291 um) settles
       inside the band at every corner, but the ``op`` of the AC benches
       under signoff's mode lands at VOUT 2.6555 V at ss_cold with no load,
       5.019 V at ff_hot and 20 mA and 5.2005 V in the supply-rejection run
       at ff_cold, and the load step at fs_cold overflows in the
       res_xhigh_po body's equation. The guard voids 8 runs, and a fault can
       no longer turn a passing row into a failing one there.
     - serious
     - Each ac run is linearised at the settled transient's state at every
       node, and the load step runs on from the settled transient. The 2 mV
       guard stays and reads the operating point of each ac run.
     - tests/copies.rs, which runs the three decks in signoff's mode on
       copies with mfb at 1.1 and 0.9 times its width and mref at 1.1 times
       (tests/cases/vreg_pair_*.spice) at the corners and loads where the
       draw voided runs, and requires every operating point within 2 mV of
       its settled transient and every figure read. In tests/benches.rs,
       ``the_ac_decks_linearise_at_the_state_that_the_settled_transient_left``
       (a stand-in whose latch the transient sets, where an ``op`` without
       the nodeset lands 20 mV away),
       ``the_loop_gain_deck_reads_the_two_pole_loop_in_signoffs_mode``, the
       2 mV guard cases and the ``linearise_*`` tests of
       benches/vreg/linearise.sh.
   * - 1
     - The window bench still takes a fresh ``op`` of the closed loop.
     - The window rows read VBH from an operating point of the whole
       regulator, which under signoff's mode fails as the AC benches did. A
       voided clean run fails the row on a sound design, and a fault can then
       no longer turn a passing item into a failing one.
     - serious
     - The window bench is a transient from VIN = 0 with VSENSE held at
       1.0 V and VOUT forced down from 2.6 to 0.9 V. It reads VOUT* where
       M2's current rises through its threshold current, so VOUT* = VBH -
       VTn.
     - The window_low and window_high rows at every corner and both window
       faults. Not built yet (``vreg:spec:window_low*``,
       ``vreg:spec:window_high*``, ``pomgen:fault:vbh_below_window``,
       ``pomgen:fault:vbh_above_window``).
   * - 2
     - After extraction the window faults cannot read VBH.
     - Under a layout fault signoff's extracted copy keeps only the nets
       labelled in the top cell, which labels only its five ports. A deck
       that probes the gate of MR stops with an error in both fault copies,
       so neither is caught while the clean run passes.
     - serious
     - No bench reads a net inside the regulator. The window bench of
       finding 1 works through the ports. The loop-gain bench no longer sets
       a nodeset on FB.
     - vbh_below_window and vbh_above_window on the extracted copies once
       vreg is laid out whole. Not built yet
       (``pomgen:fault:vbh_below_window``, ``pomgen:fault:vbh_above_window``,
       ``pomgen:cell:vreg``).
   * - 3
     - A nodeset from the transient also holds a protected point.
     - A transient that ends in the protected state (pass device off, VOUT
       near 0.135 V at 20 mA) gives an ``op`` within 2 mV of itself, so the
       guard passes and a margin of no working loop is printed.
     - minor
     - The loop-gain, supply-rejection and load-step benches print their
       failing figure unless the settled VOUT lies within 1.746 to 1.854 V.
     - In tests/benches.rs,
       ``the_loop_gain_deck_reads_a_margin_only_where_vout_settles_in_the_band``,
       ``the_supply_rejection_deck_reads_a_rejection_only_where_vout_settles_in_the_band``
       and ``the_load_step_deck_reads_a_droop_only_where_vout_settles_in_the_band``,
       each with a stand-in settled 0.5 mV outside and inside each end of
       the band.

