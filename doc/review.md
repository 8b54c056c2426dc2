# Review table of the plan's findings

One row for each finding DR1..DR11 of the plan's design review (`../shared/design-review.md`): the finding, the
test or run that covers it, and its status. A row is *covered* once that test or run exists in the project and
passes in `.ci/run`; until then it is *open* and names the part, issue-sized, that will cover it. Findings that
arose here go at the end (N1, ...).

| # | finding | covered by | status |
|---|---|---|---|
| DR1 | sizing misses zero TC and disarms the R2 fault | the sizing script (`make size`, pigment_ring/sizing.py) with its hand-against-ngspice print (759.80 against 763.00 mV, -0.42 %) and its 20 ppm/C refusal, tests/test_sizing.py (hand Vref, refusal just past 20, both model-set orders, missing and garbled design file); bandgap fault r2_scaled_1p3 | partly: the script runs on both model sets and refuses every whole count (19.2 / 23.3 ppm/C at tt; doc/bandgap.md, Sizing; own:sizing-script); the fault r2_scaled_1p3 is the next issue's |
| DR2 | noise and 1 us settling fight over R4 C | benches/bandgap/noise.sp and startup_1us.sp on the schematic at every point of their rows; the noise study (doc/bandgap.md, Noise): the filter raised to 20 units (16 pF) while settle_ramp_1us and settle_ramp_1ms stay met | covered on the schematic: the settle rows met, the noise row missed at every point (out of reach, listed in signoff/pending with its best figure) |
| DR3 | start-up can release in the core's blind region | the start-up's release sensed across R2 (doc/bandgap.md, Start-up); row settle_ramp_1ms at 45 points; benches/bandgap/startup_offset.py (+-5 mV at the amplifier input, 90 runs) | covered on the schematic: settle rows met at every point (run at c6a1c16), all 90 offset runs start, longest 46.85 us (run at c6a1c16) |
| DR4 | the settle bench starts the core by itself | the bench switch on VBIASU/VBIASL in benches/bandgap/startup_1us.sp and startup_1ms.sp; fault startup_deleted (tests/faults/startup_deleted.patch) | covered: with the switch deleted the core stays at zero current (tt, 27 C, 1.8 V: Vref 0.02 mV after 200 us) and the fault is caught by settle_ramp_1ms |
| DR5 | operating-point benches accept the zero-current state | the operating check (Vref in 675..825 mV) in benches/bandgap/dc.sp, temp.sp, line.sp and the final-value check of startup_1us/1ms, tests/test_bandgap_benches.py (a dead core, a point 0.1 mV past each edge, a final value past each edge print the failing value); it caught the line sweep's dead point and two false solutions of ngspice (doc/bandgap.md) | covered for dc, temp, line and the start-up benches; the noise and ac benches are not written yet |
| DR6 | make views trusts Magic | tests/test_magic.py: test_tcl_error_in_the_body_fails, test_garbled_script_fails, test_out_of_range_generator_call_fails, test_stale_gds_is_not_taken_for_this_runs_output, test_views_empties_the_build_folders_first, test_views_fails_on_a_clamped_size; validation ranges read from sky130A.tcl (tests/test_primitives.py, tests/test_pair_nmos.py: each limit and one step past it); children before parents: pigment_ring/magic.py run_jobs; the geometry check's cell list from designs/ and signoff/ (tests/test_geometry.py::test_cell_list_takes_signoff_cells_and_pending_rows, and a missing, empty or garbled GDS: test_empty_garbled_and_missing_gds_fail); faults build with `make views` (mirror_side_by_side, q2_unit_dropped and pnp_ring_removed caught) | covered |
| DR7 | the CI budget can't hold on 2 cores | measured times in core-minutes, below; every closing note gives them | open: on the extracted netlist (rc: signoff resolves the supply rings into about 32,000 of the 32,563 wiring resistors) every bandgap bench is over its budget of section 9, startup_1ms 52.8 core-seconds against 40 and noise 45.4 against 6, and the bandgap's rows take about 150 core-minutes against 60; the schematic line bench (27 s) was over already |
| DR8 | the paper's level shifter leaves no headroom at 1.62 V | benches/bandgap/headroom.sp at ss, sf, fs (and tt), -20 C, 1.5 and 1.62 V, and every corner at 85 C, table in doc/bandgap.md (run at af9b29b); row lowest_supply | covered: the inequality holds with 272 mV or more; at 1.62 V the least device margins are MP3b +16 mV (fs, 85 C) and MP1a +24 mV (sf, -20 C); lowest_supply (stretch) is missed at sf, 85 C only through the start-up-less core's dead point (1.54 V) |
| DR9 | the mismatch budget gives all of 1 % to the amplifier | stretch rows mirror_mismatch and pair_mismatch (both met), mismatch_sigma; the bandgap's sigma table (benches/bandgap/mismatch.sp, mismatch_table.py, tests/test_mismatch_table.py) | covered, unmet: Vref sigma 1.366 % at tt over 40 samples (offset 0.627 %, mirror 0.709 %, rest 0.601 %, every part over its budget; doc/bandgap.md, run at af9b29b); mismatch_sigma stays in own:stretch-rows |
| DR10 | a MIM beside R4 breaks 0.03 mm2 | stretch row area; the bandgap floorplan with the MIM on met3/met4 (pigment_ring/blocks/bandgap.py FLOORPLAN, OVER; tests/test_bandgap_layout.py; make check-geometry on the block) | covered, the row missed: the filter MIM (10 x 2 units, 9,181 um2 of plate) lies over the folded resistor string and adds no area; the block is 43,637 um2 (signoff run at 9a96888, bandgap.area_um2) against the stretch 30,000, since its children alone take 34,914 um2, of which the 441-segment string is 18,256 (doc/bandgap.md, Layout); own:stretch-rows lists it |
| DR11 | no PTAT branch to bias the oscillator | the PTAT loop (R5 over Q3, doc/bandgap.md, PTAT output IPTAT); benches/bandgap/iptat.sp and ptat_step.sp; tests/test_bandgap_iptat_psrr.py::test_iptat_at_tt_27_c_against_its_hand_value; IPTAT counted in dc.sp's idd_ua (diode-connected bench load) | covered on the schematic: 0.428 uA at 27 C, 3299 to 3318 ppm/C on signoff's models (run at 6b561d1); the datasheet is a pending row |
| N2 | signoff's lvs drops shorted dummies before matching, so a dummy with its terminals joined to each other but not to the well or substrate matches its template (found on pair_nmos_grid's tail row) | make check-geometry (`FAIL <cell>: dummy ... is not tied off`), tests/test_geometry.py::test_dummy_not_tied_off_fails | covered by the project's own check; the gap in signoff stays listed as own:lvs-floating-dummy in signoff/pending |
| N3 | under signoff's model set (libs.tech/combined) ngspice-45 gives res_xhigh_po no temperature coefficient: one 1.41 x 20 um segment is 29.590 / 29.591 / 29.581 kOhm at -20 / 27 / 85 C, against 30.73 / 28.60 / 26.44 kOhm with the kit's sky130.lib.spice | tests/test_res_string.py::test_kit_library_gives_the_segment_its_temperature_coefficient; the sizing script on both model sets; `make tc-kit-lib` (the bandgap's temp bench on sky130.lib.spice at every corner and VDD: worst 35.39 ppm/C at ss, 1.98 V, met; tests/test_sizing.py for its verdict) | covered by the project's stand-ins; the tool: row own:res-xhigh-po-tc stays in signoff/pending |
| N4 | Magic's extraction puts about 0.09 fF per um2 of plate between the two plates of the kit's own MIM unit (35.84 fF at 20 x 20 um, 4.4 % of its value), area-proportional, besides the device; the capm plate shields that field on silicon | one-unit Magic extractions at 10, 20 and 30 um (doc/mim_array.md, runs of 2026-12-24) | open: mim_value is met at 4.83 % with the array's wiring drawn for it; a MIM array with more wiring over metal3 could fail the row on this extraction alone |
| N1 | the plan's headroom stack takes VSG(MP1a) = 0.75 V, but a pfet_01v8 mirror unit (W/L = 6/12 um) at 1 uA has VSG = 1.27 V (vth 1.05 V) at tt, 27 C; a pfet_01v8_lvt unit of the same size has 0.77 V | the lvt mirror cell mirror_pmos_cc_lvt (drc, lvs, pex, mirror_lvt_ratio in signoff/primitives.toml); the bandgap's headroom table with simulated VSG (doc/bandgap.md) | covered: the bandgap's mirrors are lvt; simulated VSG 0.58 to 0.99 V over the headroom points |
| C1 | the Pierce `oscillates` bench passes an amplifier that cannot oscillate | the Pierce bench presets the motional branch at 0.3 Vpp and at 1 mVpp and prints 0 V unless both grow | open: the Pierce amplifier and its bench (pierce:spec:oscillates) |
| C2 | start-up may release at half of Va, where the PNPs are still off | the release sensed from the voltage across R2 (0 while the PNPs are off); row settle_ramp_1ms at 45 points; +-5 mV runs (benches/bandgap/startup_offset.py) | covered on the schematic: all 90 offset runs start (run at c6a1c16, doc/bandgap.md) |
| C3 | noise, settling and supply current cannot all be met with an 8 us filter | the noise study: a budget by device at three points and three attempts (doc/bandgap.md, Noise), rows noise and settle_ramp_1us | covered: the study kept the 16 pF filter (tau about 6.2 us); the noise row stays missed with its best figure |
| N5 | PNP flicker noise alone takes the noise row | the noise study's budget by device at tt, 27 C, ss, -20 C and sf, 85 C, 1.98 V (benches/bandgap/noise_budget.py) | covered: Q1 and Q2 give 76 and 75 uVrms at tt, 27 C, but the amplifier's pair (152 uVrms, half of it thermal) is the largest part; the row is out of reach at every corner |
| N6 | the mirror's mismatch row was taken over folded magnitudes | benches/primitives/mirror.sp prints the signed error (Iout / (k Iin) - 1) x 100; mirror_ratio two-sided (-1 to +1 %) in the locked limits | covered: signed sigma 0.417 %, mean -+ 3 sigma -1.17 / +1.33 % (doc/mirror_pmos_cc.md, runs of 2026-12-25) |
| R1 | the noise bench hears no resistor | a thermal-noise generator a resistor in benches/bandgap/noise.sp (Rk measured on a replica of the string in the same run); tests/test_bandgap_noise.py: one segment against sqrt(4kTR) within 2 %, and the bench's generators checked against the block's resistors and nets | covered |
| R2 | a precharge cannot serve both ramps | no precharge; the filter is 16 pF (20 units, tau about 6.2 us), the largest tried that met the settle rows at every point (25 units did not; doc/bandgap.md) | covered on the schematic |
| R3 | the noise row is worst at ss, -20 C, where no capacitor meets it | the noise study at ss, -20 C and at the bench's worst point (sf, 85 C, 1.98 V) with its three attempts; the MIM plate 8,000 um2 in the area budget | covered on the schematic (study); the plate's fit over the circuitry waits for the floorplan (issue 11) |
| R4 | the paper's start-up cannot hold its release in the window | the release sensed across R2 by an NMOS pair with a 2:1 load (release at n VT ln 2, 20 to 28 mV, against 51 to 72 mV settled); settle rows at 45 points; +-5 mV runs | covered on the schematic (doc/bandgap.md) |
| R5 | the amplifier's tail headroom was to be checked at its best corner | benches/bandgap/headroom.sp at 85 C, 1.62 V, all five corners (doc/bandgap.md) | covered: tail VDS least at fs, 87 mV against its simulated vdsat of 62 mV (24 mV margin); the pair is W/L 4 a unit (8/4 um) |

## Measured times (design review DR7)

Runs of 2026-12-24 and 2026-12-25 (as each row says) on an 8-core machine; core-minutes are user plus system CPU
time (/usr/bin/time).

| what | measured | budget (architecture section 9) |
|---|---|---|
| `make views` (9 cells, commit 1b4dcf0) | 1.2 s wall, about 0.07 core-minutes | under 2 core-minutes |
| one pnp bench run (extracted pnp_array, 22-point `.dc temp`) | 5 corners in 1.7 s wall, 3.1 core-seconds (`signoff sim signoff/primitives.toml pnp`) | within the primitives' 20 core-minutes |
| one mirror bench run (extracted mirror_pmos_cc, one point) | 0.40 core-seconds a run (46 runs, 18.4 core-seconds, `signoff sim ... mirror --corner tt -j 1`) | within the primitives' 20 core-minutes |
| one pair bench run (extracted pair_nmos, one point, a 4001-point .dc) | 46 runs in 17.4 s wall, 110 core-seconds: 2.4 core-seconds a run | within the primitives' 20 core-minutes |
| res and mim bench runs (extracted res_string, mim_array) | res: 15 runs (5 corners x 3 temperatures) in 1.3 s wall, 4.2 core-seconds; mim: one run in 1.3 s wall, 2.0 core-seconds (`signoff sim signoff/primitives.toml res`, `... mim`, with the extraction) | within the primitives' 20 core-minutes |
| `signoff run signoff/primitives.toml` (rows, mismatch, three faults; commit 1b4dcf0) | 26.9 s wall, 2.4 core-minutes (144 s CPU) | under 20 core-minutes |
| `signoff run signoff/bandgap.toml` (schematic rows: 85 dc, 15 temp, 15 line, 45 + 45 start-up; faults r2 and startup_deleted; in `.ci/run` at ce68e9e, 2026-12-25) | rows 301 s wall, faults 567 s wall (signoff's report) | bandgap rows 60, faults 40 core-minutes |
| one bandgap bench run on the schematic (commits 4cc3f94 to c6a1c16, 2026-12-25; doc/bandgap.md, Bench times) | dc 0.90, temp (22 fresh .op) 4.14, noise 1.51, ac 1.06, iptat 4.62, ptat_step 10.79, startup_1us 11.58, startup_1ms 14.74 core-seconds; line (99 points) 27.2 at 6dd62d1 | on the extracted netlist: dc, ac, noise under 6 s, temp and line under 15 s, startup_1us under 20 s, startup_1ms under 40 s |
| `benches/bandgap/startup_offset.py` (90 startup_1ms runs, 8 at once; commit c6a1c16) | 406 s wall, 46.3 core-minutes | not in `.ci/run` |
| `make views` (30 cells, the bandgap drawn whole; commit 2067003) | 6.6 s wall, 0.47 core-minutes (25.1 s user, 3.1 s system) | under 2 core-minutes |
| `make check-geometry` (31 cells, the bandgap's 17 children in place; commit 2067003) | 3.3 s wall, 0.05 core-minutes | not budgeted |
| `signoff run signoff/bandgap.toml` on the layout (parasitics rc; commit 9a96888, 2026-12-25) | 2202 s wall: rebuilt 0 s, lock 2 s, lef 2 s, lvs 10 s, drc 21 s, pex 51 s, spec 1155 s, faults 1044 s (signoff's report) | bandgap rows 60, faults 40 core-minutes: over (rows about 150 core-minutes at 8 at once) |
| one bandgap bench run on the extracted netlist (rc, 32,563 wiring resistors; tt, 27 C, 1.8 V, ac at 1.62 V; run folders of 9a96888 run again alone, 2026-12-25) | dc 6.3, temp 22.3 (22 fresh .op, the bench before its rail check), line 16.0, noise 45.4 (no KLU: ngspice refuses .noise under it), ac 9.2, startup_1us 44.1, startup_1ms 52.8 core-seconds | dc, ac, noise under 6 s (over: 6.3, 9.2, 45.4); temp and line under 15 s (over: 22.3, 16.0); startup_1us under 20 s (over: 44.1); startup_1ms under 40 s (over: 52.8) |
| `.ci/run` whole, clean clone, empty HOME (commit e987b4e, 2026-12-25; temp.sp with its gmin retry; at 0640c47 the run was red: tc_box read one false point, doc/bandgap.md) | 2164 s wall, 180.3 core-minutes (10680 s user, 138 s system); SIGNOFF OPEN for the bandgap (noise only), no temp point retried | under 160 core-minutes: over |
| `.ci/run` whole, clean clone, empty HOME (commit d89d1f4, 2026-12-25; the bandgap on its layout, rc) | 2658 s wall, 223.2 core-minutes (13233 s user, 158 s system); pytest 191 s, the bandgap run: spec 1252 s, faults 1044 s, pex 64 s, drc 28 s, lvs 13 s | under 160 core-minutes: over |
| `.ci/run` whole, clean clone, empty HOME (commit ce68e9e, 2026-12-25) | 1159 s wall, 73.0 core-minutes (4312 s user, 67 s system) | under 160 core-minutes |
| `make tc-kit-lib` (15 temp runs on sky130.lib.spice, 6 at once; commit af9b29b) | 65 s wall, 5.4 core-minutes | within the bandgap's rows |
| `make size` (the sizing script; commit 62a7868) | about 2 to 3 minutes wall with 6 workers | not in `.ci/run` |
| `signoff run signoff/pierce.toml` | about 1 s: nothing to simulate yet | 30 core-minutes |
| `.ci/run` whole, clean clone, empty HOME (commit da86b30) | 64.1 s wall, 3.2 core-minutes (192 s CPU) | under 160 core-minutes |
