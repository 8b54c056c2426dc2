# Review table of the plan's findings

One row for each finding DR1..DR11 of the plan's design review (`../shared/design-review.md`): the finding, the
test or run that covers it, and its status. A row is *covered* once that test or run exists in the project and
passes in `.ci/run`; until then it is *open* and names the part, issue-sized, that will cover it. Findings that
arose here go at the end (N1, ...).

| # | finding | covered by | status |
|---|---|---|---|
| DR1 | sizing misses zero TC and disarms the R2 fault | the sizing script (`make size`) with its hand-against-ngspice print and its 20 ppm/C refusal; bandgap faults r2_scaled_1p3 | open: the sizing script and the bandgap (own:sizing-script, bandgap:faults:r2_scaled_1p3); see N3: under signoff's models res_xhigh_po has no TC, so the sizing's `.dc temp` must use the kit's sky130.lib.spice |
| DR2 | noise and 1 us settling fight over R4 C | bandgap rows noise and settle_ramp_1us; schematic `.noise` and 1 us ramp before layout; doc/design_review.rst case 3 | open: the bandgap schematic and its noise and start-up benches |
| DR3 | start-up can release in the core's blind region | bandgap row settle_ramp_1ms; +-5 mV schematic start-up runs at every corner and temperature of the settle rows (doc/design_review.rst case 2) | open: the bandgap and its start-up benches |
| DR4 | the settle bench starts the core by itself | bench switch on VBIASU/VBIASL in benches/bandgap/startup_*.sp; fault startup_deleted | open: the bandgap's start-up benches |
| DR5 | operating-point benches accept the zero-current state | the operating check (Vref in 675..825 mV) in every dc, temp, line, noise and ac bench | open: the bandgap benches |
| DR6 | make views trusts Magic | tests/test_magic.py: test_tcl_error_in_the_body_fails, test_garbled_script_fails, test_out_of_range_generator_call_fails, test_stale_gds_is_not_taken_for_this_runs_output, test_views_empties_the_build_folders_first, test_views_fails_on_a_clamped_size; validation ranges read from sky130A.tcl (tests/test_primitives.py, tests/test_pair_nmos.py: each limit and one step past it); children before parents: pigment_ring/magic.py run_jobs; the geometry check's cell list from designs/ and signoff/ (tests/test_geometry.py::test_cell_list_takes_signoff_cells_and_pending_rows, and a missing, empty or garbled GDS: test_empty_garbled_and_missing_gds_fail); faults build with `make views` (mirror_side_by_side, q2_unit_dropped and pnp_ring_removed caught) | covered |
| DR7 | the CI budget can't hold on 2 cores | measured times in core-minutes, below; every closing note gives them | covered for what is built (primitives); the bandgap and Pierce budgets stay open until their benches exist |
| DR8 | the paper's level shifter leaves no headroom at 1.62 V | the bandgap design note's headroom inequality at ss, sf, fs, -20 C, 1.5 V; row lowest_supply | open: the bandgap (see also N1) |
| DR9 | the mismatch budget gives all of 1 % to the amplifier | stretch rows mirror_mismatch and pair_mismatch (both met), mismatch_sigma; the bandgap's sigma table | partly: the mirror's ratio sigma is 0.42 % (tt, 40 samples; budget 0.4 %), the pair's offset sigma 0.38 mV (budget 0.65 mV), doc/mirror_pmos_cc.md and doc/pair_nmos.md; res_string takes only widths of 1.41 um or more (tests/test_res_string.py), its ratio's systematic error is 0.0031 % (res_ratio), but its mismatch is not run (no row asks it); the bandgap open |
| DR10 | a MIM beside R4 breaks 0.03 mm2 | stretch row area; the bandgap floorplan with the MIM on met3/met4 | open: the bandgap layout; the PNP field with its ring is 1188.9 um2 against the plan's ~1,600 (doc/pnp_array.md, signoff run at f7b830e); the MIM measures 2.128 fF per drawn um2 (mim_value run at 1b4dcf0, doc/mim_array.md), so 21 pF asks about 9,900 um2 of plate |
| DR11 | no PTAT branch to bias the oscillator | the bandgap's IPTAT output in its template and benches; the datasheet's IPTAT TC | open: the bandgap |
| N2 | signoff's lvs drops shorted dummies before matching, so a dummy with its terminals joined to each other but not to the well or substrate matches its template (found on pair_nmos_grid's tail row) | make check-geometry (`FAIL <cell>: dummy ... is not tied off`), tests/test_geometry.py::test_dummy_not_tied_off_fails | covered by the project's own check; the gap in signoff stays listed as own:lvs-floating-dummy in signoff/pending |
| N3 | under signoff's model set (libs.tech/combined) ngspice-45 gives res_xhigh_po no temperature coefficient: one 1.41 x 20 um segment is 29.590 / 29.591 / 29.581 kOhm at -20 / 27 / 85 C, against 30.73 / 28.60 / 26.44 kOhm with the kit's sky130.lib.spice | tests/test_res_string.py::test_kit_library_gives_the_segment_its_temperature_coefficient; the res bench's r_segment_kohm at -20 / 27 / 85 C (doc/res_string.md, runs of 2026-12-24) | open: tool: row own:res-xhigh-po-tc in signoff/pending; the bandgap's temperature rows must also be run on sky130.lib.spice |
| N4 | Magic's extraction puts about 0.09 fF per um2 of plate between the two plates of the kit's own MIM unit (35.84 fF at 20 x 20 um, 4.4 % of its value), area-proportional, besides the device; the capm plate shields that field on silicon | one-unit Magic extractions at 10, 20 and 30 um (doc/mim_array.md, runs of 2026-12-24) | open: mim_value is met at 4.83 % with the array's wiring drawn for it; a MIM array with more wiring over metal3 could fail the row on this extraction alone |
| N1 | the plan's headroom stack takes VSG(MP1a) = 0.75 V, but a pfet_01v8 mirror unit (W/L = 6/12 um) at 1 uA has VSG = 1.27 V (vth 1.05 V) at tt, 27 C; a pfet_01v8_lvt unit of the same size has 0.77 V | a one-point ngspice `.op` of one diode-connected unit of each kind (sky130.lib.spice tt, 27 C, 1.8 V, run on 2026-12-24), figures in doc/mirror_pmos_cc.md | open: the bandgap's headroom inequality must use the measured VSG, or the mirror must gain an lvt option |

## Measured times (design review DR7)

Runs of 2026-12-24 on an 8-core machine; core-minutes are user plus system CPU time (/usr/bin/time).

| what | measured | budget (architecture section 9) |
|---|---|---|
| `make views` (9 cells, commit 1b4dcf0) | 1.2 s wall, about 0.07 core-minutes | under 2 core-minutes |
| one pnp bench run (extracted pnp_array, 22-point `.dc temp`) | 5 corners in 1.7 s wall, 3.1 core-seconds (`signoff sim signoff/primitives.toml pnp`) | within the primitives' 20 core-minutes |
| one mirror bench run (extracted mirror_pmos_cc, one point) | 0.40 core-seconds a run (46 runs, 18.4 core-seconds, `signoff sim ... mirror --corner tt -j 1`) | within the primitives' 20 core-minutes |
| one pair bench run (extracted pair_nmos, one point, a 4001-point .dc) | 46 runs in 17.4 s wall, 110 core-seconds: 2.4 core-seconds a run | within the primitives' 20 core-minutes |
| res and mim bench runs (extracted res_string, mim_array) | res: 15 runs (5 corners x 3 temperatures) in 1.3 s wall, 4.2 core-seconds; mim: one run in 1.3 s wall, 2.0 core-seconds (`signoff sim signoff/primitives.toml res`, `... mim`, with the extraction) | within the primitives' 20 core-minutes |
| `signoff run signoff/primitives.toml` (rows, mismatch, three faults; commit 1b4dcf0) | 26.9 s wall, 2.4 core-minutes (144 s CPU) | under 20 core-minutes |
| `signoff run signoff/bandgap.toml`, `signoff/pierce.toml` | about 1 s each: nothing to simulate yet | bandgap 60 + 40, Pierce 30 core-minutes |
| `.ci/run` whole, clean clone, empty HOME (commit da86b30) | 64.1 s wall, 3.2 core-minutes (192 s CPU) | under 160 core-minutes |
