Design review findings
======================

The plan of the VDIBA oscillator was reviewed once before design work. Each
finding below gives the failing case, the fix that went into the plan and the
test or run that covers it. "Open" means no test or run exists yet, and every
open finding has a row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With R2 returned to vss, the OTA supplies R2's 12.7 uA of DC, 28 to 59% of its tail, which unbalances the pair, costs gm and stopped oscillation at ff_cold and fs_cold_high.
     - serious
     - R2 returns to zref, a replica of the buffer input's DC level, and the sizing refuses an OTA DC output current over 5% of its tail at any corner.
     - covered for the sizing by its per-corner check and report (doc/vdiba_osc.md, at most 0.40% of the tail, at ff_hot, from the zero-volt sources at the OTA's drains), and oscillator.test's osc-ota-against-r2 holds that figure to the current in R2 (a listed miss, see tests/misses.txt). In the osc bench in `signoff run signoff/vdiba_osc.toml` (full form, at commit dbc49b5, doc/vdiba_osc.md, "Osc bench") the schematic starts 1.99 us after EN at ff_cold and 2.25 us at fs_cold_high, with 3.98% and 3.97% THD. The extracted netlist waits for the layout.
   * - DR2
     - With M6's gate at VDD the buffer current follows VDD/2 - VTH, so Ro ran from 1.5 to 4.5 kOhm across corners and no single R1 met both the startup and thd rows.
     - serious
     - M6's gate is driven from vg6, a replica one VGS above vmid carrying a current mirrored from cgm_bias.
     - covered for the sizing by its margin report (doc/vdiba_osc.md): gm/gm* at the maximum tail 1.643 to 1.820 and Ro/(R1 + Ro) 0.045 to 0.054 over the ten locked corners. In the osc bench in `signoff run signoff/vdiba_osc.toml` (full form, at commit dbc49b5, doc/vdiba_osc.md, "Osc bench") the schematic meets the startup and thd rows at all ten corners with one R1 (3 wide composite units): start-up 1.44 to 2.25 us, THD 2.88 to 3.98%. The extracted netlist waits for the layout.
   * - DR3
     - A 100 mV supply step changed Ro by 16 to 19% and the frequency by 4.8 to 6.7% at tt, and by 13% at ss_cold.
     - serious
     - The vg6 bias of DR2 holds the buffer current through a step, and the sizing predicts the step from operating points at VDD and VDD +-100 mV.
     - covered. The push bench (benches/push.sp) steps the supply by 100 mV toward the middle of the range at all ten corners in the whole sign-off run, and test_ideal_transient.py's test_ro_step_change holds the equation core's change for a 17% rise in Ro to an ideal transient within 10%. The bench measures 0.03 to 0.39% at the ten corners. The sizing's own prediction from operating points overstates the change four to eleven times and gives the wrong sign for a step down, so it stands only as a bound (doc/vdiba_osc.md, Supply rejection).
   * - DR4
     - At ss, -40 C and 1.62 V the buffer ran at 10 to 17 uA with M5 cutting off on one half cycle, and THD at OUT exceeded 50%.
     - serious
     - Buffer biased from cgm_bias, isolated p-wells for NMOS bodies off vss, and a headroom check of M5, M6 and the vg6 source at every corner with nfet_01v8_lvt as first fallback.
     - covered for the sizing by its headroom check at all ten corners, at the low point of a 40 mV swing at a carried to z and out (doc/vdiba_osc.md, least 62 mV, the tail at ss_cold). The sizing moved M6 and its replica to nfet_01v8_lvt. The ss_cold run of the osc bench in `signoff run signoff/vdiba_osc.toml` (full form, at commit dbc49b5, doc/vdiba_osc.md, "Osc bench") gives 3.62% THD (3.60% HD2) and starts 1.58 us after EN. The extracted netlist waits for the layout.
   * - DR5
     - An ideal VDIBA at 0.97 R1* rang and died, and a start-up measure without an amplitude floor read 0.03 us and passed.
     - serious
     - The settled amplitude must exceed a floor from the sizing file and must not decay, or the bench prints the whole simulated time and no frequency or THD.
     - covered by benches/osc_measure.tcl and tests/osc_bench.test: a ring that dies (osc-bench-ring-dies) and a flat line (osc-bench-flat) print started = 0, the whole time after EN and no other figure, and the floor (osc-bench-floor) and the decay rule (osc-bench-droop) are each tried just either side of their limit. tests/wave.test has the same cases for the sizing's transients.
   * - DR6
     - The running oscillator settles at gm*, not at the bias gm, so a design aimed at 9.6 MHz by equation (4) would run near 8.85 MHz.
     - serious
     - The equation core predicts the running frequency at gm* and the sizing aims at it.
     - covered for the equation core by test_ideal_transient.py::test_running_frequency (the ideal tanh transient at the paper's values runs at 11.695 MHz, within 1% of the predicted 11.761 MHz) and equation.test's equation-running-paper. The sizing aims at the running frequency. With the regulator the osc bench's full form runs 0.07 to 1.98% under the prediction at the ten corners, the most at ss_cold_rc_high (signoff run at commit dbc49b5), and the sizing's own transient there (2 ns steps) 2.05% under it (doc/vdiba_osc.md, Frequency against the prediction). That corner stays a listed miss of oscillator.test (osc-running-against-transient) and in the sizing's pending row.
   * - DR7
     - A step window that starts 3 us after the step reads a node with a few microseconds of time constant half settled.
     - moderate
     - The window after the step starts at five times the slowest reference time constant, and never before 3 us.
     - covered. supply_bench.test's push-bench-slow-settling reads a change that settles with 2 us only after it has settled, and push_steady.test holds the step figure at tt to two steady runs at 1.8 and 1.7 V within 0.2 points (doc/vdiba_osc.md, Supply rejection).
   * - DR8
     - R1 in 0.69 um segments has a sigma of 3.85%, which puts the frequency sigma near 3.2%.
     - moderate
     - Resistor segments are 2.85 um wide.
     - covered by the freq_sigma stretch row of the osc bench in `signoff run signoff/vdiba_osc.toml` (full form, at commit dbc49b5): with R1 and R2 in wide composite units (a 5.73 um res_xhigh_po part and a 1.41 um res_high_po part), the frequency's sigma over its mean is 0.40% over 30 fixed-seed mismatch samples at tt on the schematic, with the kit's mismatch on every device.
   * - DR9
     - The low-resistor, low-capacitor crossing at 125 C gives about 16.2 MHz, which the plan did not expect to miss.
     - moderate
     - Both passive crossings are run and listed if they miss.
     - covered by the crossing study (`make crossings`, studies/crossings.md), which runs both crossings as ngspice runs the kit and with the coefficients restored. With the plain resistors both missed the corner row restored, 14.714 MHz (ss, 1.62 V, 125 C, low passives) and 6.406 MHz (ff, 1.98 V, -40 C, high passives). With the composite resistors of DR20 they run 11.791 and 7.394 MHz restored and 11.441 and 7.617 MHz as the kit runs, inside the row (short form).

Second review of the plan
-------------------------

A second reading of the plan and the specification raised three more cases. We
ran the shortest simulation that shows the first one. The other two were about
benches that were not built then, so the rule went into their pending rows. The
osc bench now covers case 2, and the push bench case 3.

.. list-table::
   :header-rows: 1
   :widths: 10 40 25 25

   * - Case
     - Failing case
     - Result
     - State
   * - 1
     - With vmid at VDD/2 the OTA device gated by vmid, whose drain is z, loses its drain-source voltage at ff, 125 C, 1.98 V, because z sits one M5 VGS above vss while vmid rises with VDD.
     - Holds in part. studies/ota_headroom.sh gives 0.17 V (M5 40/0.5) and 0.31 V (M5 10/0.5) at ff, 125 C, 1.98 V against 0.37 to 0.47 V at tt. Both are under the 0.14 V plus the z swing of about 0.2 V that the device needs, though not near zero as the case said.
     - covered. vmid now comes from the replica branch of cgm_bias, and the sizing checks XMB at the low point of the z swing at all ten corners: it keeps 348 mV above saturation at ff_hot, and 345 mV at its worst (sf_hot_low), in doc/vdiba_osc.md
   * - 2
     - The start-up time ends at the first cycle reaching 90% of the settled amplitude, so an early ring after EN that dies before the real start passes the startup row.
     - Holds by reading the definition.
     - covered. benches/osc_measure.tcl ends the start-up at the first cycle from which every later cycle stays within 10% of the settled swing. In tests/osc_bench.test, osc-bench-early-ring plants a ring after EN with a cycle inside the band and then growth that is 90% grown 4.5 us after EN, and the bench reads 4.52 us. wave.test's wave-start-after-early-ring does the same for the sizing's transients.
   * - 3
     - df_step_pct has no defined sign and push_step has only a max, so a frequency fall of 5.2% prints -5.2 and passes.
     - Holds by reading the definition.
     - covered. benches/supply_measure.tcl prints df_step_pct as the magnitude of the change, and supply_bench.test reads falls of 1.9% and 2.1% as 1.9 and 2.1 (push-bench-fall-1.9, push-bench-fall-2.1).

Second round: the mid-rail reference and the amplitude regulator
-----------------------------------------------------------------

The second round reviewed the vmid replica and the amplitude regulator. DR13 to DR15 are about the
regulator, which is now built as its own subcircuit (doc/vdiba_osc.md, "Amplitude regulator").

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR10
     - ngspice drops res_xhigh_po's tc1 and tc2, so a body resistor reads the same at -40, 27 and 125 C and the bias current grows as T rather than T/R.
     - moderate
     - The sizing takes R at each corner from an ngspice operating point, the crossing study restores the card's coefficients as instance parameters, and a 'tool:' row in signoff/pending says what the signed-off corners cannot show.
     - covered by restc.test (one 84 um segment reads 60173.6, 60175.9 and 60160.5 Ohm at -40, 27 and 125 C, and 1.17731 and 0.78394 of its 27 C value with the coefficients restored, against 1.17761 and 0.78387 from the card) and the sizing's resistor and MIM probes at every corner. The crossing study (`make crossings`, studies/crossings.md) runs the osc bench with the coefficients restored at the passive corners and six crossings, and stands in the 'tool:' row.
   * - DR11
     - With the vg6 stack fed from a copy of M4, the PMOS source had -19 to -41 mV above saturation at ss with nfet_01v8, and ss_hot was the worst corner.
     - moderate
     - The vg6 stack has its own lower-density PMOS diode and mirror, and the headroom check runs at all eight corners.
     - covered by the sizing's headroom check and report (doc/vdiba_osc.md). With nfet_01v8 the vg6 source fell short at ss in the first pass, so M6 and its replica moved to nfet_01v8_lvt, and the source then keeps 101 mV at ss_cold and 80 mV at ss_hot. The lvt tables show a threshold about 0.07 to 0.13 V under nfet_01v8's, not the plan's 0.25 V.
   * - DR12
     - A hand-sized pair's gm/gm* spread from 0.94 to 1.07 over the corners, from M1 near moderate inversion and a tail at a lower drain voltage than the device it copies.
     - moderate
     - M1 and the pair nearer weak inversion, the tail at its copy's drain voltage, and a maximum-tail gm/gm* between 1.3 and 2 at every corner.
     - covered by the sizing's per-corner report: gm/gm* at the maximum tail 1.643 to 1.820 over the ten locked corners. The tail copies XMTI through the loop XMTC, so both sit at one drain voltage. The pair runs at M1's current density (gm/ID 21.2 at tt), because a lower density would also need a wider M1 in cgm_bias.
   * - DR13
     - A detector referred to vmid reads the OTA's offset as amplitude.
     - serious
     - The detector senses a against its own mean, after amplification.
     - covered. The swing at a reaches the preamplifier through a coupling capacitor (XCC) whose gate side returns to vmid through XRG, so the OTA's offset never reaches it, and the preamplifier's gain of about 3.7 a side comes before the share detector. On the mended design the regulated amplitude lies 6 to 10% above the law runs at tt and the two passive corners (tests/regulator_report.test, regrep-amplitude-law), but 25% above the hand calculation at tt (regrep-amplitude-hand: hand formula 24.4 mV, transient 30.6 mV), against the test's 20%, a listed miss: the hand gain leaves out the capacitance to the substrate of the narrow composite load units. On the design before the composite resistors, under mismatch the amplitude at a spreads from 21.7 to 34.0 mV at tt, 20.3 to 32.4 mV at ff_cold and 19.2 to 31.3 mV at fs_cold_high over 20 fixed seeds each, against 27.8, 26.4 and 25.3 mV without mismatch, and every sample starts (studies/regulator_mismatch.tcl at commit a5d847b, with 0.5 ns steps, studies/regulator_mismatch.md). The detector's offset still moves the amplitude by about a fifth either way, and 6 of the 60 samples go over 5% THD (vdiba_osc:spec:thd_mismatch in signoff/pending).
   * - DR14
     - A slow peak hold and integrator windup stop the oscillation after start-up.
     - serious
     - The detector decays as fast as it attacks, and the integrator is held at the maximum tail until the detector first reaches the reference.
     - covered by the sizing's transients from enable at tt and the two passive corners (make size, doc/vdiba_osc.md), which start 1.44 to 2.12 us after EN and settle without sustained ringing. The hold capacitor discharges at 12.0 V/us at tt, against the 0.2 V/us asked. VC is tied to its preset until a delayed release, and below the reference the integrator pulls VC down toward the maximum tail, so the overshoot at release cannot wind it past the running level. On the design before the composite resistors, all 60 mismatch samples at tt, ff_cold and fs_cold_high started within 3.59 us of EN and their tails settled (studies/regulator_mismatch.md). In the osc bench in `signoff run signoff/vdiba_osc.toml` (full form, at commit dbc49b5, doc/vdiba_osc.md, "Osc bench") the schematic starts 1.44 to 2.25 us after EN at the ten corners and 1.52 to 2.89 us after EN in the 20 mismatch samples of startup_mismatch at tt. The extracted netlist waits for the layout.
   * - DR15
     - A tail split into a fixed and a regulated part lets the half-width fault escape.
     - serious
     - All of the tail flows through one device whose mirror input current the regulator sets.
     - covered. All of the tail flows through XMT, and the regulator draws part of XPT's current out of the one mirror input NT, at most what the NBIAS copy XMSL allows. The maximum-tail gm/gm* is 1.64 to 1.82 at the ten corners, under 2. tests/oscillator.test's osc-half-tail shows the regulated netlist with XMT at half width does not start within 5 us at tt. studies/regulator_faults.tcl applied the same patch, and R1 under the maximum-tail boundary, to copies of the sizing before the composite resistors, and neither started at any of the ten corners within 12.6 us of EN (studies/regulator_faults.md). The same two patches, R1 now at one wide unit, are the osc bench's [[fault]] entries, and signoff's faults check passes both on the mended design in the whole runs of both forms (commits dbc49b5 and 6f57732).

Third round: findings from the first results
--------------------------------------------

The third round read the landed sizing and the sign-off run against the plan. DR16 and DR17 are about
the regulator, which is now built. DR18 changed the specification's corner list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR16
     - With an ideal regulator on the landed sizing at tt, the rise of a from 0 to 0.76 V after EN read as a swing of several hundred millivolts, wound the integrator to its floor within about 2 us and kept the core silent until about 18 us after EN.
     - serious
     - The regulator stays held at the maximum tail until the bias cell and vmid have settled (a delayed enable), and only then may the detector's first crossing of the reference release it.
     - covered by the sizing's transients from enable with every node at rest at tt and the two passive corners: the release comes 0.82 to 1.36 us after EN, after the 0.68 us that vmid needs (five of its time constants), and every corner starts (doc/vdiba_osc.md). The startup row of the osc bench in `signoff run signoff/vdiba_osc.toml` (full form, at commit dbc49b5, doc/vdiba_osc.md, "Osc bench") is met on the schematic at every corner and sample, at 2.89 us at the latest.
   * - DR17
     - The same trial held a at 40 mV and gave 5.1% THD at tt (HD2 4.8%) and 7.0% at ss_cold.
     - serious
     - The reference amplitude comes from a simulated THD sweep against amplitude at the worst corner, with a third of the row as margin, or the buffer's second harmonic is reduced first.
     - open. A sweep of the share mirror's fingers at ss_cold and ff_hot_rc_low (tclsh studies/regulator_thd_sweep.tcl, doc/vdiba_osc.md) shows THD growing with the amplitude, nearly all of it second harmonic, and no setting that starts keeps the 3.33% that leaves a third of the row at ss_cold (3.36% at 14.6 mV with 5 to 3). The sweep ran on the design before the composite resistors. On the mended design the sized reference, 2 to 1 with 28.3 mV at a at tt, gives 2.88 to 3.98% THD at the ten corners in the osc bench in `signoff run signoff/vdiba_osc.toml` (full form, at commit dbc49b5, doc/vdiba_osc.md, "Osc bench"), which meets the thd row on the schematic but keeps the margin only at tt, ss_hot, ff_hot_low and sf_hot_low. thd_mismatch is met there too, with 4.73% in its worst sample at tt. On the design before, studies/regulator_mismatch.md found 6 of 60 samples over 5% at ff_cold and fs_cold_high. A smaller reference loses the share margin that keeps every mismatch sample starting. The buffer's second harmonic is the remaining lever.
   * - DR18
     - Every signed-off corner ran res_xhigh_po and cap_mim_m3_1 at their typical values, although the kit's passive corners alone move the frequency from about 0.81 to 1.28 times.
     - serious
     - The corner list gains ss_cold_rc_high (resistors and capacitors high) and ff_hot_rc_low (both low).
     - covered. Our own corner headers set the passives from the kit's parameter files (tests/corners.test: one res_xhigh_po segment reads 2395 Ohm at ss_cold_rc_high against a hand value of 2395 Ohm, one MIM unit 180.0 fF at ff_hot_rc_low against 180.0 fF). The sizing runs at all ten corners and predicts 7.805 and 11.361 MHz there (doc/vdiba_osc.md). The whole sign-off run met every bias row at all ten corners on the extracted layout, with 48.4 uA against the 52 uA supply-current row at ff_hot_rc_low (doc/cgm_bias.md). The osc bench meets its rows on the schematic at both corners, 7.651 MHz and 2.12 us at ss_cold_rc_high and 11.353 MHz and 435.7 uA at ff_hot_rc_low (the osc bench in `signoff run signoff/vdiba_osc.toml`, full form, at commit dbc49b5, doc/vdiba_osc.md, "Osc bench").

Fourth round: the kit's settings and the resistors' temperature coefficient
---------------------------------------------------------------------------

The fourth round ran check decks against the sign-off and restored the coefficient that ngspice
drops. DR20 to DR23 ask for composite resistors, which are built. The first trial of them, which
was not committed, is recorded under DR20.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR19
     - Check decks without the kit's ngspice settings (ngbehavior=hsa, ng_nomodcheck) read 41.1 mV at OUT, 2.32% THD and 9.4344 MHz at tt, against 58.6 mV, 3.63% and 9.3505 MHz from the sign-off.
     - serious
     - Every deck runs with the kit's settings. The reltol rule of the plan is withdrawn.
     - covered. lib/apasizer/ngspice.tcl writes the settings into every run folder of the project. The crossing study's runs as ngspice runs the kit read the same as the short-form sign-off run of `.ci/run` at commit cc86ac6 on the same netlist: 7.4512 against 7.45122 MHz at ss_cold_rc_high, 12.0749 against 12.0749 MHz at ff_hot_rc_low, and 9.3333 against 9.33329 MHz and 4.29 against 4.2915% THD at ss_cold.
   * - DR20
     - With tc1 and tc2 restored on every res_xhigh_po body, the core ran 6.36 MHz at ss_cold_rc_high and 14.80 MHz with 578 uA at ff_hot_rc_low, and the passive crossings 14.76 and 6.41 MHz.
     - serious
     - Every resistor of the block is a composite of res_xhigh_po and res_high_po at one ratio k.
     - covered by the composite units (design/passive_units.tcl, lib/apasizer/composite.tcl, doc/vdiba_osc.md "Composite resistors") and the crossing study on the mended design (`make crossings`, studies/crossings.md, short form). Restored, the core runs 7.418 MHz at ss_cold_rc_high and 11.677 MHz with 449.4 uA at ff_hot_rc_low, inside 7 to 13 MHz with 5% to spare, and 7.394 and 11.791 MHz at the two crossings. Before the mend the same study gave 6.359 MHz, 14.757 MHz with 577.8 uA, and 14.714 and 6.406 MHz. A first trial with 0.51 um res_xhigh_po parts landed on false operating points, because the kit's voltage coefficient turns such a body's resistance negative at about 3.3 V. The units now keep every res_xhigh_po part at 1.5 um or longer, and every deck starts its operating point with gmin stepping (noopiter). With both, 60 mismatch samples at ff_hot and ff_hot_rc_low, where the first Newton step had produced out-of-range errors, ran clean.
   * - DR21
     - The full-form osc runs and the push and ripple benches would take about 41 minutes on two cores before extraction enlarges the netlist.
     - moderate
     - CI runs the short forms, and the layout work times one short-form run of the extracted netlist before it budgets CI.
     - open: vdiba_osc has no layout yet. `.ci/run` with the short forms took 29 minutes on two cores on a clean clone of commit 10c3cc7 (doc/vdiba_osc.md, Osc bench).
   * - DR22
     - With Rb a composite and the regulator's loads plain res_xhigh_po, the preamplifier's gain moves as their ratio, 0.79 times at 125 C and 1.15 times at -40 C.
     - serious
     - The regulator's loads, midpoint and reference resistors are composites at the same k.
     - covered. The regulator's resistors are narrow composite units at the same k (res_xhigh_po_2p85 of 3.63 um and res_high_po_0p35 of 10.94 um, 14.49 kOhm at tt, the value the regulator's counts were set for). The crossing study on the mended design keeps the amplitude at OUT between 52.8 and 88.6 mV pp over the eight cases in both forms, above the start floor of the sizing file, and holds every row.
   * - DR23
     - res_xhigh_po's tc1 depends on its sheet resistance and both bodies have a second-order term, and a short res_high_po segment is a quarter head without a coefficient, so a first-order k of 3 put ss_cold_rc_high at 7.31 MHz.
     - moderate
     - The sizing computes k from the full model at both res corners with the real segment lengths, records it, budgets the area and includes the added capacitance in the parasitic refit.
     - covered. `apasizer size` measures each part at two lengths at tt's temperature and at both passive corners, as ngspice runs the kit and with the coefficients restored, and chooses k = 4.479 as the ratio that keeps the wide unit's restored resistance closest to its 27 C value at both (0.96% at most). It records k, each kind's part lengths and resistance and 1754 um2 of resistor body in the sizing file's composite section, measures one unit of each kind with both parts' capacitance to the substrate in every corner fit, and stops if a passive corner's restored frequency leaves 7.35 to 12.35 MHz (7.563 and 11.733 MHz predicted). tests/composite.test holds the choice, the lengths, the margin and one part of each kind against the cards by hand.
