Design review findings
======================

This table lists every finding of the plan's reviews, one row each, with its severity, its fix and the test or run
that covers it. The design review of the plan (DR1 to DR11) and the second reading of the plan (C1 to C3) were held
before any work began. Review 2 (N1 to N6 and R1 to R5) followed the drawn primitives, review 3 (V1 to V3 and
P1 to P4) the laid-out and extracted bandgap, and review 4 (V4, V5) the closure, the views and the datasheet. ``../shared/design-review.md`` states each finding in full,
and the architecture carries each fix in the section that the fix column names in brackets. N2 and N4 were found
in the project's own runs and are not in that file.

A finding is *binding* when it can make a binding row of the locked limits, or a planted fault that guards one,
pass or fail wrongly, *stretch* when it touches only a stretch row, and *process* when it touches the flow, its
checks, budgets or configuration rather than a row's figure.

A row is *covered* once its test or run exists in the project and passes in ``.ci/run``. Until then it is *open*
and names the part, issue-sized, that will cover it.

The cases C1 and C2 were each checked with the shortest run that shows them, before the part they concern existed.
Their decks are under ``benches/review/``, and ``tests/test_review_cases.py`` runs them in every ``make test``
(run of 2026-12-24, ngspice 45, ideal elements or the kit's sky130.lib.spice as stated). C3 is arithmetic on the
case's own noise terms and was not simulated.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 20 23 18

   * - Finding
     - Failing case
     - Severity
     - Fix, or why none (architecture section)
     - Covered by
     - Status
   * - DR1
     - Q1's current follows R2(T), so a VBE slope taken at a fixed current is about 8 % off and tc_box lands near 50
       to 120 ppm/C at tt. tc_box then fails clean, and signoff refuses the fault r2_scaled_1p3, which fails without
       the patch too.
     - binding
     - Size from a schematic ``.dc temp`` of the core with the kit's resistor model, round R2 first, and refuse a set
       above 20 ppm/C at tt (2, Sizing).
     - The sizing script (``make size``, pigment_ring/sizing.py) with its hand-against-ngspice print (759.80 against
       763.00 mV, -0.42 %) and its 20 ppm/C refusal. tests/test_sizing.py (hand Vref, refusal just past 20, both
       model-set orders, missing and garbled design file). The bandgap fault r2_scaled_1p3.
     - Partly covered. The script runs on both model sets and refuses every whole count (19.2 / 23.3 ppm/C at tt,
       doc/bandgap.md, Sizing, and own:sizing-script). The fault r2_scaled_1p3 is the next issue's.
   * - DR2
     - 80 uVrms needs the R4-C pole low. At 375 kOhm a 5 kHz pole (85 pF) gives tau = 32 us, so settle_ramp_1us fails
       at all 45 points, and a pole high enough to settle leaves only about 0.45 uV/rtHz of white noise.
     - binding
     - A joint budget with tau = R4 C <= 8 us and white noise at Vref <= 0.4 uV/rtHz, proved on the schematic with
       ``.noise`` and the 1 us ramp before layout (2, budgets).
     - benches/bandgap/noise.sp and startup_1us.sp on the schematic at every point of their rows. The noise study
       (doc/bandgap.md, Noise) raised the filter to 20 units (16 pF) while settle_ramp_1us and settle_ramp_1ms stay
       met.
     - Covered on the schematic. The settle rows are met and the noise row is missed at every point (out of reach,
       listed in signoff/pending with its best figure).
   * - DR3
     - With the PNPs off, Va = kI R1 = I R3 = Vb for every I, so the amplifier sees no error until Va is about 0.45
       V. A start-up that lets go at tens of nA leaves the core near zero when the offset has the wrong sign.
     - binding
     - Release the start-up on a sensed level above PNP turn-on, and run the schematic start-up with +-5 mV forced at
       the amplifier input (2, start-up).
     - The start-up's release sensed across R2 (doc/bandgap.md, Start-up). Row settle_ramp_1ms at 45 points.
       benches/bandgap/startup_offset.py (+-5 mV at the amplifier input, 90 runs).
     - Covered on the schematic. The settle rows are met at every point (run at c6a1c16), and all 90 offset runs
       start, the longest in 46.85 us (run at c6a1c16).
   * - DR4
     - With ``uic`` the mirror gates sit at 0 V while VDD rises, so the core starts with no start-up at all. Both
       settle rows pass a block whose start-up never acts, and startup_deleted is not caught.
     - binding
     - The bench holds VBIASU and VBIASL at VDD through a bench switch until the ramp ends, and settling counts from
       their release (1, settling).
     - The bench switch on VBIASU and VBIASL in benches/bandgap/startup_1us.sp and startup_1ms.sp. The fault
       startup_deleted (tests/faults/startup_deleted.patch).
     - Covered. With the switch deleted the core stays at zero current (tt, 27 C, 1.8 V, Vref 0.02 mV after 200 us),
       and settle_ramp_1ms catches the fault.
   * - DR5
     - A ``.op`` or ``.dc`` that lands with every branch off gives noise near sqrt(kT/C), 0 mV/V line regulation, a
       huge PSRR and about 0 uA. The noise, line and PSRR rows then pass on a dead circuit.
     - binding
     - Every bench that starts from an operating point checks Vref within 675..825 mV at every point and otherwise
       prints its figure as a failing value (1, definitions).
     - The operating check (Vref in 675..825 mV) in benches/bandgap/dc.sp, temp.sp, line.sp, noise.sp and ac.sp,
       and the final-value check of startup_1us and startup_1ms. The rail check (every probed node within the
       rails, else the point solved again, else the failing value) in dc.sp, temp.sp, line.sp and noise.sp.
       tests/test_bandgap_benches.py, tests/test_bandgap_noise.py and tests/test_bandgap_iptat_psrr.py (a dead
       core, a point 0.1 mV past each edge, a final value past each edge and a point off the rails print the
       failing value). The checks caught the line sweep's dead point and three false solutions of ngspice
       (doc/bandgap.md).
     - Covered for every bench that starts from an operating point.
   * - DR6
     - Magic's generators clamp out-of-range sizes with a stderr line and exit 0, and a failed run leaves the last
       good GDS, which fault copies keep. A fault copy then passes at random.
     - process
     - ``make views`` empties the build folders first, draws children before blocks, and fails on any Magic error or
       warning line and on any output not written by this run. Validation ranges come from the kit's generator
       defaults, and the geometry check takes its cell list from designs/ and signoff/ (3, 4, 7).
     - tests/test_magic.py (test_tcl_error_in_the_body_fails, test_garbled_script_fails,
       test_out_of_range_generator_call_fails, test_stale_gds_is_not_taken_for_this_runs_output,
       test_views_empties_the_build_folders_first, test_views_fails_on_a_clamped_size). Validation ranges read from
       sky130A.tcl (tests/test_primitives.py and tests/test_pair_nmos.py, each limit and one step past it). Children
       before parents in pigment_ring/magic.py run_jobs. The geometry check's cell list from designs/ and signoff/
       (tests/test_geometry.py::test_cell_list_takes_signoff_cells_and_pending_rows, and
       test_empty_garbled_and_missing_gds_fail for a missing, empty or garbled GDS). Faults built with ``make views``
       (mirror_side_by_side, q2_unit_dropped and pnp_ring_removed caught).
     - Covered.
   * - DR7
     - ngspice is single-threaded, so 45 minutes on 8 cores is about 180 on 2. The bandgap's rows alone take about 80
       core-minutes, and the Pierce was not budgeted.
     - process
     - Budgets in core-minutes, the start-up split into startup_1us and startup_1ms, the Pierce bench started near
       its steady amplitude, and each closing note gives its benches' measured times (9).
     - Measured times in core-minutes (`Measured times (DR7)`_ below). Every closing note gives them.
     - Open. The shared rings cut the extracted netlist from 32,563 to 10,181 wiring resistors and the noise bench
       from 45.4 to 15.3 core-seconds, but the start-up benches (44 to 51 core-seconds against 30 and 40) and temp
       (17.9 against 15) stay over their budgets (doc/bandgap.md, Bench times). ``.ci/run`` at 962f251 took 49.1
       minutes wall and 231 core-minutes, over the 45 minutes and 200 core-minutes of section 9 and the issue's 30
       minutes: the bandgap's spec took 1218 s and its faults 1201 s, most of that the 45 start-up runs of
       startup_deleted, two at a time. Under signoff's ``ngbehavior=hsa`` the line bench fell into gmin stepping
       below the lowest supply (317 s at ss, -20 C); a deck that stopped its sweep there was withdrawn after it
       failed on a false solution in the ``.ci/run`` of 49b9386 (doc/bandgap.md, Bench times); the tests run on
       pytest-xdist workers (282 s to 109 s): the ``.ci/run`` of 9f85177 took 41.3 minutes and 208 core-minutes
       with the loop bench added. The string's 459 segments are most of the start-up benches' cost, their model's
       load and their substrate terminals' share of the factorisation (doc/bandgap.md, Bench times).
   * - DR8
     - VBE1 0.74 + VSG(shifter) 0.50 - VGS(pair) 0.45 + VDS,sat 0.10 + VSG(MP1a) 0.75 = 1.64 V at ss and fs, -20 C.
       Nothing is left at 1.62 V, and lowest_supply (1.5 V) is out of reach.
     - binding
     - Drop the level shifter so that the NMOS pair sees Va and Vb directly (about 1.15 V of stack), and check the
       headroom inequality at ss, sf, fs, -20 C and 1.5 V (2).
     - benches/bandgap/headroom.sp at ss, sf, fs (and tt), -20 C, 1.5 and 1.62 V, and every corner at 85 C, with its
       table in doc/bandgap.md (run at af9b29b). Row lowest_supply.
     - Covered. The inequality holds with 272 mV or more. At 1.62 V the least device margins are MP3b +16 mV (fs, 85
       C) and MP1a +24 mV (sf, -20 C). lowest_supply (stretch) is missed at sf, 85 C only through the start-up-less
       core's dead point (1.54 V).
   * - DR9
     - The offset reaches Vref with a gain k R4 (1/R2 + 1/R3) of about 6.2 to 6.9, not 5, so 1.5 mV of sigma alone is
       about 1.3 %. The branch-3 to branch-b mirror ratio enters 1:1, and narrow xhigh_po adds about 0.6 %.
     - stretch
     - A sigma table that sums to 0.9 % or less (offset 0.65 mV, mirror ratio 0.4 %, resistors 0.3 %), with matched
       devices only in matched primitives (2, budgets).
     - The stretch rows mirror_mismatch and pair_mismatch (both met) and mismatch_sigma. The bandgap's sigma table
       (benches/bandgap/mismatch.sp, mismatch_table.py, tests/test_mismatch_table.py).
     - Covered, unmet. Vref's sigma is 1.366 % at tt over 40 samples (offset 0.627 %, mirror 0.709 %, rest 0.601 %),
       every part over its budget (doc/bandgap.md, run at af9b29b). mismatch_sigma stays in own:stretch-rows.
   * - DR10
     - 25 to 50 pF at 2 fF/um2 is 12,500 to 25,000 um2 of plate. With the PNP field, a 1.41 um resistor string and
       the rest, the block is 27,000 to 45,000 um2.
     - stretch
     - The filter MIM sits on met3 and met4 over the mirrors, amplifier and resistor string, without a dummy ring,
       and the plan carries an area sum (2, budgets, and 5).
     - The stretch row area. The bandgap's floorplan with the MIM on met3 and met4 (pigment_ring/blocks/bandgap.py
       FLOORPLAN and OVER, tests/test_bandgap_layout.py, ``make check-geometry`` on the block).
     - Covered, the row missed. The filter MIM (10 x 2 units, 9,181 um2 of plate) lies over the folded resistor
       string and adds no area. The block is 43,634 um2 with its shared rings (signoff run on a clean clone of
       5de12c1, bandgap.area_um2) against the stretch 30,000, since its children's boxes take 30,250 um2, of which
       the 441-segment string is 18,256 (doc/bandgap.md, Layout). own:stretch-rows lists it.
   * - DR11
     - Every MOS branch carries I or kI, and I = dVBE/R2 + VBE/R3 is not PTAT. Its mirror rises about 30 % over
       -20..85 C where PTAT rises about 41 %, and an extra branch pushes supply_current past 10 uA at 85 C.
     - binding
     - A real PTAT current output IPTAT (dVBE across a resistor of the same string), counted in supply_current, with
       its TC stated in the datasheet (2, 5).
     - The PTAT loop (R5 over Q3, doc/bandgap.md, PTAT output IPTAT). benches/bandgap/iptat.sp and ptat_step.sp.
       tests/test_bandgap_iptat_psrr.py::test_iptat_at_tt_27_c_against_its_hand_value. IPTAT counted in dc.sp's
       idd_ua (diode-connected bench load).
     - Covered on the schematic with 0.428 uA at 27 C and 3299 to 3318 ppm/C on signoff's models (run at 6b561d1).
       The datasheet is a pending row.
   * - C1
     - A dead amplifier (a 10 MOhm bias resistor only) on a 10 MHz crystal with Q = 50,000, preset at 0.500 Vpp,
       still swings 0.470 Vpp after 1,000 cycles. The decay of 0.9396 matches the hand value exp(-pi 1000 / 50000) =
       0.9391, and the 0.3 Vpp row passes.
     - binding
     - Preset the motional branch at 0.3 Vpp and, in a second run, at 1 mVpp, and print 0 V unless the motional
       amplitude grows in both (9). On the same dead circuit this rule prints 0 V.
     - The Pierce bench, which presets the motional branch at 0.3 Vpp and at 1 mVpp and prints 0 V unless both grow.
       The case itself runs as benches/review/pierce_no_gain.sp in
       tests/test_review_cases.py::test_case1_zero_gain_pierce_passes_the_plans_bench.
     - Open until the Pierce amplifier and its bench exist (pierce:spec:oscillates).
   * - C2
     - At -20 C half of Va is 0.39 V. One kit PNP unit at tt, -20 C has VBE = 768 mV at 1 uA and carries 1.74 uA at
       0.78 V but 6.0e-13 A at 0.39 V, a ratio of 3.5e-7, so the amplifier's offset alone picks the state.
     - binding
     - Release only once the PNP current gives an error well above 5 mV, and run the +-5 mV start-up runs at all 45
       settle points (2).
     - The release sensed from the voltage across R2 (0 while the PNPs are off). Row settle_ramp_1ms at 45 points.
       The +-5 mV runs (benches/bandgap/startup_offset.py). The case itself runs as
       benches/review/pnp_release_level.sp in tests/test_review_cases.py::test_case2_q1_is_off_at_half_of_va.
     - Covered on the schematic. All 90 offset runs start (run at c6a1c16, doc/bandgap.md; again on the design of
       5e44dc9, 2026-12-26, the longest 27.35 us).
   * - C3
     - The six white-noise terms add in power to 585 nV/rtHz at tt, 27 C. With tau = 8 us the noise bandwidth from 10
       Hz to 100 kHz is 27.3 kHz, which gives 96.7 uVrms before flicker, where 80 uVrms allows at most 484 nV/rtHz.
     - binding
     - Set the filter's tau from a rebuilt noise budget, with the start-up precharging C (2). R2 later dropped the
       precharge.
     - The noise study, with a budget by device at three points and three attempts (doc/bandgap.md, Noise), and the
       rows noise and settle_ramp_1us.
     - Covered. The study kept the 16 pF filter (tau about 6.2 us), and the noise row stays missed with its best
       figure.
   * - N1
     - The plan's headroom stack takes VSG(MP1a) = 0.75 V, but a 6/12 um pfet_01v8 mirror unit at 1 uA has VSG = 1.27
       V (vth 1.05 V) at tt, 27 C, and 1.33 V at tt, -20 C. At 1.62 V its gates then sit near 0.26 V, under the NMOS
       pair's source (about 0.3 V).
     - binding
     - The bandgap's mirrors are pfet_01v8_lvt (0.77 V at tt, 27 C), and the lvt mirror is signed off as its own
       primitive cell (2).
     - The lvt mirror cell mirror_pmos_cc_lvt (drc, lvs, pex and mirror_lvt_ratio in signoff/primitives.toml). The
       bandgap's headroom table with simulated VSG (doc/bandgap.md).
     - Covered. The bandgap's mirrors are lvt, with simulated VSG of 0.58 to 0.99 V over the headroom points.
   * - N2
     - signoff's lvs drops shorted dummies before matching, so a dummy with its terminals joined to each other but
       not to the well or substrate matches its template. It was found on pair_nmos_grid's tail row.
     - process
     - None in signoff, which the project neither writes nor wraps. The project's geometry check flags such a dummy
       instead.
     - ``make check-geometry`` (``FAIL <cell>: dummy ... is not tied off``) and
       tests/test_geometry.py::test_dummy_not_tied_off_fails.
     - Covered by the project's own check. The gap in signoff stays listed as own:lvs-floating-dummy in
       signoff/pending.
   * - N3
     - Under signoff's model set (libs.tech/combined) ngspice-45 gives res_xhigh_po no temperature coefficient. One
       1.41 x 20 um segment is 29.590 / 29.591 / 29.581 kOhm at -20 / 27 / 85 C, against 30.73 / 28.60 / 26.44 kOhm
       with the kit's sky130.lib.spice.
     - binding
     - Size on sky130.lib.spice and pick the R1/R3 count that meets tc_box under both model sets. The tool: row
       stays, with the kit-library run as its stand-in (2).
     - tests/test_res_string.py::test_kit_library_gives_the_segment_its_temperature_coefficient. The sizing script on
       both model sets. ``make tc-kit-lib``, the bandgap's temp bench on sky130.lib.spice at every corner and VDD
       (worst 34.89 ppm/C at ss, 1.98 V, met, in .ci/run at ce68e9e), with tests/test_sizing.py for its verdict.
     - Covered by the project's stand-ins. The tool: row own:res-xhigh-po-tc stays in signoff/pending.
   * - N4
     - Magic's extraction puts about 0.09 fF per um2 of plate between the two plates of the kit's own MIM unit (35.84
       fF at 20 x 20 um, 4.4 % of its value) besides the device. The capm plate shields that field on silicon.
     - binding
     - None in the extraction. The array's wiring is drawn so that the row stays within 5 % (doc/mim_array.md).
     - One-unit Magic extractions at 10, 20 and 30 um (doc/mim_array.md, runs of 2026-12-24).
     - Open. mim_value is met at 4.83 % with the array's wiring drawn for it. A MIM array with more wiring over
       metal3 could fail the row on this extraction alone.
   * - N5
     - An ideal-amplifier core with lvt 6/12 um mirrors, 5.5 uA and R4 = 360 kOhm at tt, 27 C gives 120 / 100 / 85
       uVrms for C = 20 / 60 / 200 pF. At 60 pF the flicker of Q1 and Q2 gives 63 and 61 uVrms, and 1.5 times the
       current gives 107 uVrms (20 pF).
     - binding
     - The noise study records a budget by device and three attempts. If the row is out of reach, it stays unmet with
       its best figure and the limit stays (2).
     - The noise study's budget by device at tt, 27 C, ss, -20 C and sf, 85 C, 1.98 V
       (benches/bandgap/noise_budget.py).
     - Covered. Q1 and Q2 give 76 and 75 uVrms at tt, 27 C, but the amplifier's pair (152 uVrms, half of it thermal)
       is the largest part. The row is out of reach at every corner.
   * - N6
     - The mirror bench printed abs(Iout/(k Iin) - 1). Over 40 samples (seed 1224, tt) the signed error has a sigma
       of 0.411 % (3 sigma 1.23 %), while the folded values give 0.333 + 3 x 0.241 = 1.06 %, which the row reported.
     - stretch
     - The bench prints the signed error, and mirror_ratio bounds it at -1 and +1 %, the same limit on both sides
       (1).
     - benches/primitives/mirror.sp prints the signed error (Iout / (k Iin) - 1) x 100. mirror_ratio is two-sided (-1
       to +1 %) in the locked limits.
     - Covered. The signed sigma is 0.417 %, and mean -+ 3 sigma is -1.17 / +1.33 % (doc/mirror_pmos_cc.md, runs of
       2026-12-25).
   * - R1
     - ``.noise`` of one 283.8 kOhm res_xhigh_po segment gives 0 nV/rtHz (sky130.lib.spice) and 1.5 (combined, the
       heads only) against 68.6 = sqrt(4kTR), because ngspice makes the kit's voltage-dependent body a noiseless
       B-source. At ff, 85 C the resistors add 35.6 uVrms in power.
     - binding
     - The noise bench adds a thermal-noise generator across each resistor's nets, and a self-test deck gives
       sqrt(4kTR) within 2 % (1).
     - A thermal-noise generator for each resistor in benches/bandgap/noise.sp (Rk measured on a replica of the
       string in the same run). tests/test_bandgap_noise.py checks one segment against sqrt(4kTR) within 2 %, and the
       bench's generators against the block's resistors and nets.
     - Covered.
   * - R2
     - The bias is held through the ramp, so a precharge current sized to charge 60 pF in 5 us drives Vref 90 to 140
       % over its final value during the 1 ms ramp. One sized Vref/R4 gives no speed-up, and no fixed voltage tracks
       Vref within 6 to 10 %.
     - binding
     - No precharge, with tau <= 9 us and C <= about 24 pF (2).
     - No precharge. The filter is 16 pF (20 units, tau about 6.2 us), the largest tried that met the settle rows at
       every point, since 25 units did not (doc/bandgap.md).
     - Covered on the schematic.
   * - R3
     - With an ideal amplifier, noiseless mirrors and 60 pF the row gives 98.9 uVrms at tt, 27 C, 153.7 at ss, 27 C
       and 161.9 at ss, -20 C, and still 120.0 with 1 nF (reproduced at review as 162 at ss, -20 C and 76 at ff, 85
       C). A tau of 10 to 25 us needs 13,300 to 33,300 um2 of MIM, more than the 11,000 um2 it can cover.
     - binding
     - None for the row, which is out of reach by analysis at the slow corner. The noise study records three attempts
       and the best figure, the limit stays, and C is chosen by settling and area (2).
     - The noise study at ss, -20 C and at the bench's worst point (sf, 85 C, 1.98 V) with its three attempts. The
       MIM plate of 8,000 um2 in the area budget.
     - Covered on the schematic (study). The plate's fit over the circuitry waits for the floorplan (issue 11).
   * - R4
     - The amplifier sees more than 5 mV only for I between 0.50 and 0.95 of its settled value at -20 C (1.9 : 1),
       while a VDD-biased long nfet spreads 2.05 to 5.16 uA over corners and VDD (2.5 : 1).
     - binding
     - Sense the release from the core, for example the voltage across R2, and keep the +-5 mV runs at all 45 points
       (2).
     - The release sensed across R2 by an NMOS pair with a 2:1 load (release at n VT ln 2, 20 to 28 mV, against 51 to
       72 mV settled). The settle rows at 45 points. The +-5 mV runs.
     - Covered on the schematic (doc/bandgap.md).
   * - R5
     - With a 10/10 um pair the tail's VDS at 85 C is 41 mV (fs), 51 (ss) and 75 (ff), where a weak-inversion tail
       needs 0.10 to 0.12 V. The plan checked only the best corner.
     - binding
     - Check all five corners at 85 C and take the least, with a wide pair (W/L of about 3 or more) or nfet_01v8_lvt
       (2).
     - benches/bandgap/headroom.sp at 85 C, 1.62 V and all five corners (doc/bandgap.md).
     - Covered. The tail's VDS is least at fs, 87 mV against its simulated vdsat of 62 mV (24 mV of margin). The pair
       is W/L 4 a unit (8/4 um).
   * - V1
     - The 1 ms start-up bench on the schematic, with resistors and capacitors high at slow, cold transistors and
       1.62 V, is over 50 us. The typical-passives corners leave 0.83 us of margin on the extracted netlist.
     - binding
     - Locked rows settle_ramp_1us_rc, settle_ramp_1ms_rc and supply_current_rc at the crossing corners' worst
       points, every other row naming the five process corners, and the filter chosen for settling margin (1, 2).
     - The locked rows settle_ramp_1us_rc, settle_ramp_1ms_rc and supply_current_rc in the ``.ci/run`` of 43b6238
       (2026-12-26), and the crossing study (doc/bandgap.md, Crossings).
     - Covered. The filter went from 20 to 12 units (doc/bandgap.md, Start-up). On the extracted netlist
       settle_ramp_1ms_rc is 37.71 us and settle_ramp_1us_rc 29.53 us at sf_rc_high, -20 C, 1.62 V, and
       supply_current_rc 9.305 uA at ff_rc_low, 85 C, 1.98 V, all met in the run's table (60.47, 42.37 and 9.30
       before, at 9f85177). signoff's spec check judges them since the lock's noise row names its records (V4).
   * - V2
     - An off switch with two back-to-back PMOS as the hold element and 5 pF left the output at 0.34 to 0.46 V
       against 0.76 V at tt, ff, sf and ss, because junction leakage and gmin at 1e-12 S outweigh a pico-ampere
       element.
     - binding
     - None in this block. The noise row is out of reach here (three attempts and the PNP-flicker bound), and the
       low-pass belongs to the later reference buffer (2).
     - The locked noise row's out_of_reach entry; the ``.ci/run`` of 43b6238 (2026-12-26) prints the row missed
       with its figure, 275.22 uVrms at sf, 85 C, 1.98 V.
     - Covered.
   * - V3
     - The files read as audit trails. Module docstrings run to 40 lines, bench headers list points and figures, and
       comments cite plan sections and commits.
     - process
     - The style section is rewritten (10), and each file is reworded when it is touched.
     - Rewording each file as it is touched.
     - Open until every file has been touched.
   * - P1
     - Ten 10/0.5 um nfet_01v8 units at 11.9 uA (gm 275.6 uS, gm / I 23.2 /V) with Rf = 500 kOhm give -Re(Z) = 706
       Ohm (4.71 x R1) at tt, 27 C, 1.62 V and 657.5 Ohm (4.38 x) at ss, -20 C, 1.62 V. Only 4 of 30 points reach 5
       x.
     - stretch
     - A gm of about 0.55 mS from simulated gm / I at the worst point, Rf of 2 MOhm or more, and a cascoded current
       source (5).
     - The Pierce amplifier and its negr bench, for the row negative_resistance_margin.
     - Open until the Pierce amplifier is built.
   * - P2
     - At tt, 27 C, 1.8 V a 10 ms transient at 5 ns steps grows its envelope at 2,164 /s against (\|Rneg\| - R1) / (2
       L1) = 2,172 /s to a steady 0.676 Vpp. It takes about 7.1 ms from 10 uVpp to 90 %, of which 1.8 ms is the
       crystal's relaxation 2 L1 / R1 once the stage saturates.
     - stretch
     - A gm of about 0.55 mS (\|Rneg\| about 1.35 kOhm), so that the exponential part takes about 2.5 ms, and the
       start-up bench at all five corners (5).
     - The Pierce amplifier and its start-up bench, for the row startup_time.
     - Open until the Pierce amplifier is built.
   * - P3
     - signoff runs a row without a corners key at every known corner, so four crossing corners would put 121 dc, 81
       noise and 162 start-up runs in the bandgap's rows (about 184 core-minutes with the faults). The plan also gave
       CI 120 minutes where the specification gives 60.
     - process
     - Every locked row names its corners, and the budgets are restated against 60 minutes with the Pierce's five
       start-up runs and the loop bench (9).
     - The corners list of every locked row (signoff/\*.limits.toml). A review run of the dc bench then ran 45 + 2
       points, not 99. In the ``.ci/run`` of 43b6238 (2026-12-26) the dc bench ran 87 runs (45 + 2 points and 40
       samples) and each start-up bench 49 (45 + 4); that ``.ci/run`` took 23.2 minutes.
     - Covered.
   * - P4
     - signoff refuses a second ``[[spec]]`` named noise, and included files cannot override one another, so the
       noise row's out_of_reach cannot come from the project's side.
     - process
     - The locked noise row carries the three attempts as out_of_reach (1).
     - The locked noise row in signoff/bandgap.limits.toml, whose out_of_reach names the three records in
       doc/noise/ (V4).
     - Covered.
   * - V4
     - signoff's spec check stopped at the noise row, so the rows after it and two faults went unjudged. The lock's
       out_of_reach held three sentences where signoff reads the paths of three records ("File name too long"); the
       project had listed it as a ``tool:`` row, but the fault was the lock's.
     - process
     - out_of_reach names three records in the project, one attempt each (1, 8); the false ``tool:`` rows go, and
       the project's stand-ins (``make spec-table``'s verdict, the fault runs of tests/test_faults.py, the
       datasheet's own judgement) retire.
     - doc/noise/current-split.md, largest-capacitor.md and device-sizing.md; ``signoff run
       signoff/bandgap.toml`` on a clean clone of 3f28892 and on two of 9e84a6e, each with its own extraction
       (2026-12-26).
     - Covered. signoff judges every row, notes noise as unmet and recorded as out of reach, and catches
       r2_scaled_1p3 (tc_box) and startup_deleted (settle_ramp_1ms) itself; ``signoff lock`` passes.
   * - V5
     - ``.ci/run`` of dace178 on a clean clone failed at random: tc_box 1e6 ppm/C at sf, 1.8 V, where the temp
       bench's fresh ``.op`` at 40 C went off the rails and both retries failed. The same deck and netlist passed
       14 reruns, each after one retry; another extraction needed none.
     - binding
     - Every bench reaches each point by continuation from a checked anchor, the first solve is the answer, and a
       point off the rails fails loudly (8).
     - The walk of benches/bandgap (start, anchor, step, walk, hand and same), the stand-in tests of
       tests/test_bandgap_benches.py and test_bandgap_noise.py (a net off the rails at one temperature or VDD, on
       the way or at the point, a jump of Vref, an analysis that lands elsewhere: each prints the failing figure);
       the three signoff runs above. On the extraction of ada5172 that gave the false point (tc_box 1e6 ppm/C at
       sf, 1.8 V) the walk reads 25.228 ppm/C. In the run of 3f28892 every binding row was met at every point and
       10 of 225 runs needed one second solution, all at the anchor of ss, 27 C, 1.62 V; with the mirror drains'
       nodesets mended (9e84a6e) both runs met every binding row with no second solution in any of their 225
       runs, on extractions 8,382 netlist lines apart.
     - Covered.
   * - M1
     - Statements on IPTAT's TC, the model's accuracy and the Pierce's bias held only on signoff's models.
     - process
     - Documents name the model set.
     - Runs on sky130.lib.spice (doc/bandgap.md, doc/views.md).
     - Covered.

Measured times (DR7)
--------------------

Runs of 2026-12-24 and 2026-12-25 (as each row says) on an 8-core machine. Core-minutes are user plus system CPU
time (/usr/bin/time).

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - what
     - measured
     - budget (architecture section 9)
   * - ``make views`` (9 cells, commit 1b4dcf0)
     - 1.2 s wall, about 0.07 core-minutes
     - under 2 core-minutes
   * - one pnp bench run (extracted pnp_array, 22-point ``.dc temp``)
     - 5 corners in 1.7 s wall, 3.1 core-seconds (``signoff sim signoff/primitives.toml pnp``)
     - within the primitives' 20 core-minutes
   * - one mirror bench run (extracted mirror_pmos_cc, one point)
     - 0.40 core-seconds a run (46 runs, 18.4 core-seconds, ``signoff sim ... mirror --corner tt -j 1``)
     - within the primitives' 20 core-minutes
   * - one pair bench run (extracted pair_nmos, one point, a 4001-point .dc)
     - 46 runs in 17.4 s wall, 110 core-seconds: 2.4 core-seconds a run
     - within the primitives' 20 core-minutes
   * - res and mim bench runs (extracted res_string, mim_array)
     - res: 15 runs (5 corners x 3 temperatures) in 1.3 s wall, 4.2 core-seconds; mim: one run in 1.3 s wall, 2.0
       core-seconds (``signoff sim signoff/primitives.toml res``, ``... mim``, with the extraction)
     - within the primitives' 20 core-minutes
   * - ``.ci/run`` whole, clean clone, empty HOME (commit bd314b6, 2026-12-26; the datasheet's generator and tests,
       the benches' curve files)
     - 1410 s wall, 130.3 core-minutes (7723 s user, 93 s system); pytest 93 s (646 tests); green
     - under 45 minutes and 200 core-minutes: met
   * - ``make datasheet`` (the iptat sweep of 15 runs at -j 8, the picture and the page; tree of 764ab48, 2026-12-26)
     - the sweep 130 s wall, 6.9 core-minutes; the page and its 7 plots 4.9 s
     - not in ``.ci/run``
   * - ``.ci/run`` whole, clean clone, empty HOME (commit 3a6a868, 2026-12-26; the symbol's test, the Verilog-A
       model compiled in make views, the model bench's 3 runs and its 5 rows; other jobs ran beside it)
     - 1544 s wall, 130.7 core-minutes (7749 s user, 94 s system); green
     - under 45 minutes and 200 core-minutes: met
   * - ``.ci/run`` whole, clean clone, empty HOME (commit 03e5ce5, 2026-12-26; the same design, docs, make mc and
       make crossings, the mismatch split bench)
     - 1388 s wall, 126.6 core-minutes (7507 s user, 87 s system); green
     - under 45 minutes and 200 core-minutes: met
   * - ``.ci/run`` whole, clean clone, empty HOME (commit 43b6238, 2026-12-26; the string in its n-well, the
       start-up benches' step grid, the 12-unit filter)
     - 1394 s wall, 128.8 core-minutes (7641 s user, 89 s system); pytest 105 s; the bandgap run: spec 680 s,
       faults 438 s, pex 48 s, drc 22 s, lvs 11 s; green
     - under 45 minutes and 200 core-minutes: met (the bandgap's rows 84 core-minutes of 90, its faults about 22 of
       35)
   * - ``.ci/run`` whole, clean clone, empty HOME (commit d7e1672, 2026-12-25; the line bench's full sweep again)
     - 2597 s wall, 225.1 core-minutes (13398 s user, 105 s system); pytest 104 s; the bandgap run: spec 1217 s,
       faults 1094 s (startup_deleted alone 1078 s: 45 runs of startup_1ms on the dead block at -j 2); green
     - under 45 minutes and 200 core-minutes: over
   * - ``make mc`` (500 dc samples on the extracted bandgap at tt; commits df60e54 and ac8d228, 2026-12-26, -j 3)
     - 758 and 659 s wall, 28.5 and 30.1 core-minutes
     - not in ``.ci/run``
   * - ``.ci/run`` whole, clean clone, empty HOME (commit 49b9386, 2026-12-25)
     - 2699 s wall, 225.5 core-minutes (13421 s user, 111 s system); pytest 105 s; the bandgap run: spec 1231 s;
       red: the line deck that stopped below the lowest supply gave no value at ss, -20 C (withdrawn; doc/bandgap.md,
       Bench times)
     - under 45 minutes and 200 core-minutes: over
   * - ``.ci/run`` whole, clean clone, empty HOME (commit 9f85177, 2026-12-25; the line bench stopped below the
       lowest supply, tests on 8 workers, the loop bench and comp of 8 units)
     - 2478 s wall, 207.8 core-minutes (12368 s user, 100 s system); pytest 109 s; the bandgap run: spec 1179 s,
       faults 1123 s, pex 45 s, drc 21 s, lvs 11 s; red: make spec-table did not know the loop rows (mended at
       5a6e533)
     - under 45 minutes and 200 core-minutes: over
   * - ``.ci/run`` whole, clean clone, empty HOME (commit c1cacbf, 2026-12-25; one frame drawer, every cell's Tcl
       unchanged)
     - 2993 s wall, 240.1 core-minutes (14307 s user, 101 s system); green (every configuration SIGNOFF OPEN)
     - under 45 minutes and 200 core-minutes: over
   * - ``.ci/run`` whole, clean clone, empty HOME (commit 962f251, 2026-12-25; the same design, files reworded)
     - 2948 s wall, 230.5 core-minutes (13724 s user, 104 s system); pytest 319 s; the bandgap run: spec 1218 s,
       faults 1201 s, pex 43 s, drc 23 s, lvs 11 s; green (every configuration SIGNOFF OPEN)
     - under 45 minutes and 200 core-minutes: over
   * - ``.ci/run`` whole, clean clone, empty HOME (commit 4d7846f, 2026-12-25; the bandgap with shared rings,
       10,181 wiring resistors, the crossing rows of the new lock)
     - 3080 s wall, 247.1 core-minutes (14728 s user, 100 s system); pytest 330 s; the bandgap run: spec 1352 s,
       faults 1197 s, pex 44 s, drc 24 s, lvs 10 s; green (every configuration SIGNOFF OPEN)
     - under 45 minutes and 200 core-minutes: over
   * - one run of each bandgap bench on the extracted netlist, alone (the run folders of that ``.ci/run``, tt, 27 C,
       1.8 V, ac at 1.62 V)
     - dc 4.6, temp 17.9, line 12.4, noise 15.3, ac 6.2, startup_1us 50.8, startup_1ms 44.3 core-seconds
       (before, at 9a96888: 6.3, 22.3, 16.0, 45.4, 9.2, 44.1, 52.8)
     - dc, ac 6; noise 20; temp, line 15; startup_1us 30; startup_1ms 40: temp and both start-up benches over
   * - ``signoff run signoff/primitives.toml`` (rows, mismatch, three faults; commit 1b4dcf0)
     - 26.9 s wall, 2.4 core-minutes (144 s CPU)
     - under 20 core-minutes
   * - ``signoff run signoff/bandgap.toml`` (schematic rows: 85 dc, 15 temp, 15 line, 45 + 45 start-up; faults r2 and
       startup_deleted; in ``.ci/run`` at ce68e9e, 2026-12-25)
     - rows 301 s wall, faults 567 s wall (signoff's report)
     - bandgap rows 60, faults 40 core-minutes
   * - one bandgap bench run on the schematic (commits 4cc3f94 to c6a1c16, 2026-12-25; doc/bandgap.md, Bench times)
     - dc 0.90, temp (22 fresh .op) 4.14, noise 1.51, ac 1.06, iptat 4.62, ptat_step 10.79, startup_1us 11.58,
       startup_1ms 14.74 core-seconds; line (99 points) 27.2 at 6dd62d1
     - on the extracted netlist: dc, ac, noise under 6 s, temp and line under 15 s, startup_1us under 20 s,
       startup_1ms under 40 s
   * - ``benches/bandgap/startup_offset.py`` (90 startup_1ms runs, 8 at once; commit c6a1c16)
     - 406 s wall, 46.3 core-minutes
     - not in ``.ci/run``
   * - ``make views`` (30 cells, the bandgap drawn whole; commit 2067003)
     - 6.6 s wall, 0.47 core-minutes (25.1 s user, 3.1 s system)
     - under 2 core-minutes
   * - ``make check-geometry`` (31 cells, the bandgap's 17 children in place; commit 2067003)
     - 3.3 s wall, 0.05 core-minutes
     - not budgeted
   * - ``signoff run signoff/bandgap.toml`` on the layout (parasitics rc; commit 9a96888, 2026-12-25)
     - 2202 s wall: rebuilt 0 s, lock 2 s, lef 2 s, lvs 10 s, drc 21 s, pex 51 s, spec 1155 s, faults 1044 s
       (signoff's report)
     - bandgap rows 60, faults 40 core-minutes: over (rows about 150 core-minutes at 8 at once)
   * - one bandgap bench run on the extracted netlist (rc, 32,563 wiring resistors; tt, 27 C, 1.8 V, ac at 1.62 V;
       run folders of 9a96888 run again alone, 2026-12-25)
     - dc 6.3, temp 22.3 (22 fresh .op, the bench before its rail check), line 16.0, noise 45.4 (no KLU: ngspice
       refuses .noise under it), ac 9.2, startup_1us 44.1, startup_1ms 52.8 core-seconds
     - dc, ac, noise under 6 s (over: 6.3, 9.2, 45.4); temp and line under 15 s (over: 22.3, 16.0); startup_1us under
       20 s (over: 44.1); startup_1ms under 40 s (over: 52.8)
   * - ``.ci/run`` whole, clean clone, empty HOME (commit e987b4e, 2026-12-25; temp.sp with its gmin retry; at
       0640c47 the run was red: tc_box read one false point, doc/bandgap.md)
     - 2164 s wall, 180.3 core-minutes (10680 s user, 138 s system); SIGNOFF OPEN for the bandgap (noise only), no
       temp point retried
     - under 160 core-minutes: over
   * - ``.ci/run`` whole, clean clone, empty HOME (commit d89d1f4, 2026-12-25; the bandgap on its layout, rc)
     - 2658 s wall, 223.2 core-minutes (13233 s user, 158 s system); pytest 191 s, the bandgap run: spec 1252 s,
       faults 1044 s, pex 64 s, drc 28 s, lvs 13 s
     - under 160 core-minutes: over
   * - ``.ci/run`` whole, clean clone, empty HOME (commit 344fd15, 2026-12-26; the walk)
     - 1133 s wall, 105.8 core-minutes (6207 s user, 143 s system); pytest 62 s (738 tests); the bandgap run:
       spec 588 s, faults 338 s; every binding row met, no second solution in its 225 op-based runs
     - under 200 core-minutes
   * - ``.ci/run`` whole, clean clone, empty HOME (commit ce68e9e, 2026-12-25)
     - 1159 s wall, 73.0 core-minutes (4312 s user, 67 s system)
     - under 160 core-minutes
   * - ``make tc-kit-lib`` (15 temp runs on sky130.lib.spice, 6 at once; commit af9b29b)
     - 65 s wall, 5.4 core-minutes
     - within the bandgap's rows
   * - ``make size`` (the sizing script; commit 62a7868)
     - about 2 to 3 minutes wall with 6 workers
     - not in ``.ci/run``
   * - ``signoff run signoff/pierce.toml`` on the schematic (the tree of commit 5ca772d, 2026-12-26)
     - 12.4 minutes wall, 81 core-minutes: spec 406 s (35 osc points, each two 250 us runs, about 74 s of one core;
       30 negr points under a second each), the gm fault 338 s
     - Pierce: under 40 core-minutes: over
   * - one osc point on the extracted Pierce (its two 250 us runs; the working tree of commit 4f65fd1, 8 at once)
     - 120 to 156 s, median 140 s (30 points)
     - Pierce: 60 runs of 1,000 cycles within 40 core-minutes with the rest: over (about 70 core-minutes for the 30 points)
   * - one startup run on the extracted Pierce (6 ms at 5 ns steps; the tree of commit d00eacd, 5 at once beside the pn run)
     - about 33 minutes each (6 ms; 5.25 ms since, about 29)
     - Pierce: 5 transients of about 10 ms within the 40 core-minutes: over
   * - the pn run on the extracted Pierce (2.5 ms, tt; the tree of commit d00eacd)
     - 13.7 minutes wall, 13.3 core-minutes with its .noise
     - Pierce: one run within the 40 core-minutes: over
   * - ``.ci/run`` whole, clean clone, empty HOME (commit da86b30)
     - 64.1 s wall, 3.2 core-minutes (192 s CPU)
     - under 160 core-minutes
