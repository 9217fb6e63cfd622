Design review
=============

Three reviews of vreg filed the findings below. The first two read the first
design, and the third read the architecture as the second review changed it.
Each finding is listed with the case that fails without its fix and with the
test that must catch it if it returns.

Two cells exist so far, the OTA's NMOS input pair vreg_pair and its PMOS
mirror load vreg_mirror, and signoff runs their DRC, LVS and extraction. The
device tables (``pomgen tables``) and the sizing of the regulation loop
(``pomgen size``) with its sizing report are built as well. No covering test
below is built yet except the sizing report's comparisons for finding 1 of the
first review and finding 2 of the review of the changed architecture. Each stands on the pending list under
the key given, where a key ending in an asterisk covers every row whose name
begins with it. Finding 8 of the first review is covered by the CI step-time
record and has no key.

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
       in the sizing report. The sizing report's comparison is built (doc/sizing/vreg.md);
       the rows are not built yet (``vreg:spec:pm*``,
       ``vreg:spec:vout_low*``, ``vreg:spec:vout_high*``,
       ``vreg:spec:mc_vout_low*``, ``vreg:spec:mc_vout_high*``).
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
       3 sigma.
     - The mc_vout_low and mc_vout_high rows, and a pomgen test that checks
       the fitted mismatch against a second Monte Carlo run. Not built yet
       (``vreg:spec:mc_vout_low*``, ``vreg:spec:mc_vout_high*``,
       ``pomgen:tables:mismatch``).
   * - 4
     - The device tables see every resistor and capacitor at nominal.
     - The kit's tt, ss, ff, sf and fs sections all load nominal passives,
       while signoff pairs each corner with high or low ones. An R3 set for
       4.93 mA at pomgen's ff, 125 C draws 5.7 mA at the sign-off corner.
     - serious
     - Passives are measured in the hh, ll and tt sections, and every part is
       sized at the pairing that signoff runs.
     - A pomgen test that the ll sheet resistance lies below tt and the hh
       one above it, and the short_current row. Not built yet
       (``pomgen:tables:passives``, ``vreg:spec:short_current*``).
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
       short transient from the reset load.
     - The tests of the regulation and dropout benches, which check that the
       nodeset is present and that a quarter-width pass device still fails.
       Not built yet (``vreg:spec:vout_low*``, ``vreg:spec:vout_high*``,
       ``vreg:spec:dropout*``, ``pomgen:fault:pass_quarter_width``).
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
       step-time record.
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
     - The dropout row and the threshold columns of the device tables. Not
       built yet (``vreg:spec:dropout*``, ``pomgen:tables:devices``).
   * - 11
     - The pass gate bottoms near 0.5 V at ss, 125 C, not near 0.35 V.
     - The pass device has less gate drive at dropout than the first
       estimate assumed.
     - minor
     - The factor of two in width absorbs the loss. A pass device at a
       quarter of the width still delivers only 9 to 12 mA, so that fault
       still fails dropout.
     - The dropout row and the pass_quarter_width fault. Not built yet
       (``vreg:spec:dropout*``, ``pomgen:fault:pass_quarter_width``).
   * - 12
     - MR at 1 uA needs a W/L far below that of M2.
     - The threshold changes with width, so a table with one finger width
       would misstate the threshold of MR or of M2 and shift the window.
     - minor
     - The device tables hold finger widths of 1, 4 and 20 um.
     - The window rows and the check of the window against the replica's
       threshold. Not built yet (``pomgen:tables:devices``,
       ``pomgen:check:window``,
       ``vreg:spec:window_low*``, ``vreg:spec:window_high*``).
   * - 13
     - ngspice applies no temperature coefficient to the res_xhigh_po body.
     - A flat curve over temperature in the tables or the datasheet would be
       read as a property of the resistor rather than of its model.
     - minor
     - The tables and the datasheet show the body flat over temperature and
       state the reason.
     - The passive tables. Not built yet (``pomgen:tables:passives``).
   * - 14
     - A testbench's own default for a parameter overrides the value from
       signoff.
     - The later .param wins, so a deck with its own default runs at that
       value whatever condition signoff supplies.
     - minor
     - Decks set no default for a row's parameter.
     - Every testbench row, each of which runs at conditions that signoff
       supplies. Not built yet (every ``vreg:spec`` row on the pending list).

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
       The vout_low and vout_high rows sweep VIN from 2.7 to 5.5 V and catch
       the case. Not built yet (``vreg:spec:vout_low*``,
       ``vreg:spec:vout_high*``).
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

The pole check of finding 2 is built with the sizing. Every other covering test
below, and the pm row of finding 2, is not built yet and stands on the pending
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
       at every corner is not built yet (``vreg:spec:pm*``).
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
