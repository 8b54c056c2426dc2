# mirror_pmos_cc: design note and figures

The common-centroid PMOS mirror of the bandgap's branches (*A CMOS Bandgap Reference Voltage Generator for a
CMOS Active Pixel Sensor Imager*, section 2, Fig. 1: MP1, MP2 and MP3 carry kI, I and kI). Module
`pigment_ring/primitives/mirror_pmos_cc.py`, template `pigment_ring/templates/mirror_pmos_cc.spice.j2`,
parameter set `designs/primitives.toml`, bench `benches/primitives/mirror.sp`. Its lvt form, the cell
mirror_pmos_cc_lvt with bench `benches/primitives/mirror_lvt.sp`, has its own section below.

## What is drawn

- pfet_01v8 units of one W, L and nf = 1, each drawn by the kit's generator (`magic::gencell
  sky130::sky130_fd_pr__pfet_01v8 ... guard 0 full_metal 1`), abutted in x (diffusions 0.36 um apart), rows 0.3 um
  apart in y (the n-poly-contact implant stays 0.29 um apart).
- The middle row holds the branches in a common-centroid order with a dummy at each end; a full row of dummies
  lies above and below. Signed-off cell: branches A 2 and B 4 units, row `D B A B B A B D`, 24 units, 18 of them
  dummies. Any list of counts with at most one odd count is taken (the pattern halves each branch about the
  centre and interleaves the halves); two odd counts fit no one-row common centroid and are refused.
- Every unit has its source on the left diffusion strip and its drain on the right one. Metal2 tracks along the
  row: S, one drain per branch (DA, DB), and G over the bottom poly-contact strip; via1 joins each strip to its
  track. The active units' poly-contact strips are joined on metal1 along the bottom and the top of the row.
- Dummies: drain and source strips joined to the poly-contact strips on metal1 at each corner, the dummy rows'
  strips run out to the ring's metal1: gate, drain, source and body on NW.
- One n-well over the whole cell; round it a closed n+ tap ring (`sky130::nwell_draw`: tap, licon, li) with mcon
  and metal1 all round, 0.6 um from the unit array (the ring_nwell primitive painted into this cell).
- Ports, labelled on metal in the top cell in the subcircuit's order: DA, DB, G, S (metal2), NW (ring metal1).
- Inside a block's shared n-well ring (`ring = false`): no tap of its own. Where the cell keeps dummies, a metal1
  frame lies where the ring's metal1 would be, the dummies tie to it, and it carries NW; the n-well still covers
  the whole cell, and the block's ring ties it. `dummies` then sets what is kept: `rows` (as above), `ends` (one
  dummy at each end of the one row) or `none` (the active units alone, no frame and no NW pin: the shared well
  ties the bodies). A cell with its own ring always has its dummy rows.

## Sizing

About 1 uA a unit, as in the bandgap (architecture section 2: I about 0.8-1 uA, kI = 2 uA). One diode-connected
unit, ngspice `.op`, sky130.lib.spice tt, 27 C, VDD 1.8 V, run on 2026-12-24 (a one-off deck, not committed):

| unit (W/L, um) | device | gm/I at 1 uA (1/V) | VSG (V) | vth (V) |
|---|---|---|---|---|
| 6 / 12 | pfet_01v8 | 7.78 | 1.274 | 1.053 |
| 6 / 12 | pfet_01v8_lvt | 6.74 | 0.769 | 0.455 |
| 4 / 8 | pfet_01v8 | not printed | 1.266 | not printed |
| 6 / 6 | pfet_01v8 | not printed | 1.195 | not printed |

gm/I = 7.8 sits just inside the noise budget's strong-inversion bound (gm/I <= 8). The VSG of 1.27 V is well above
the 0.75 V of the plan's headroom stack (design review DR8); doc/design_review.rst lists this as finding N1 for the
bandgap.

Unit area was chosen from the stretch row mirror_mismatch (40 fixed-seed samples at tt; `signoff sim
signoff/primitives.toml mirror --corner tt --samples 40`, 2026-12-24, the extracted cell of each size):

| W / L (um) | W L (um2) | sigma of Iout (40 samples) | sigma of the ratio | stretch figure (mean + 3 sigma of the magnitude) |
|---|---|---|---|---|
| 4 / 8 | 32 | not printed | not printed | 1.94 % (missed: bound 1.5 %) |
| 5 / 10 | 50 | 0.0188 uA of 4.0 uA | 0.47 % | 1.29 % |
| 6 / 12 | 72 | 0.0167 uA of 4.0 uA | 0.42 % | 0.96 % |

6 / 12 is drawn: its ratio sigma (0.42 %) is the nearest to the 0.4 % that the bandgap's mismatch budget gives the
branch-3/branch-b mirror (architecture section 2, design review DR9). The sigma is still 0.02 % over that budget;
the bandgap's own mismatch row will tell whether the sum holds.

## Figures of the signed-off cell

`signoff run signoff/primitives.toml -v`, started 2026-12-25 01:30 UTC, commit 262520d with uncommitted changes
(the lvt cell, its bench and row of this note), on the views of `make views` of the same tree; verdict
`SIGNOFF OPEN primitives (not signed off)`, open only on the rings' lvs rows of signoff/pending. Parameter set of
designs/primitives.toml (W 6 um, L 12 um, A 2, B 4 units); the bench prints the signed ratio error:

| figure | value | where |
|---|---|---|
| drc (Magic full rules and the KLayout deck) | no violation | |
| lvs (Magic and netgen against the template) | 24 devices and 5 ports match | |
| pex wiring capacitance | 350.3 fF | `c` extraction |
| mirror_ratio, ratio_err_pct (signed) | worst -4.2e-10 % (bound -1 to +1 %) | fs, 27 C, VDD 1.98 V; 30 points (5 corners x -20/27/85 C x 1.62/1.98 V) from -4.2e-10 % to +2.7e-10 % |
| mirror_mismatch (stretch), mean -+ 3 sigma of the signed error | -1.17 % and +1.33 % (bound -1.5 to +1.5 %), met | tt, 27 C, VDD 1.8 V, 40 samples |
| cell area | 2455.5 um2 (105.25 x 23.33 um, ring included) | signoff's lvs figure mirror_pmos_cc.area_um2 |

drc, lvs, pex and the area are the same as in the run of commit 0ae6c97 (2026-12-24) that this table held before.

The bench sinks 2 uA from branch A's diode (about 1 uA a unit, as in the bandgap), holds DB at V(DA) and reads
branch B's current: ratio_err_pct = (Iout / (k Iin) - 1) x 100.

The ratio error of the extracted cell is at the level of ngspice's arithmetic: all units have one size and
orientation and the drains sit at one voltage, and `c` extraction adds no wire resistance, so the row measures
the wiring (a unit on the wrong drain or missing gives tens of %), not a gradient, which ngspice does not model.

## Mismatch of the signed figure

`signoff sim signoff/primitives.toml mirror --corner tt --samples 40`, 2026-12-25 01:33 UTC, commit 262520d with
uncommitted changes; the extracted cell, kit models libs.tech/combined, tt, 27 C, VDD 1.8 V, signoff's fixed seeds
1 to 40. Mean and sigma (n - 1) are taken from the 40 values of ratio_err_pct in the run's logs
(build/signoff/primitives.sim.mirror/spec/mirror/tt_sample_N/run.log); they give the two values that signoff's
mirror_mismatch row prints.

| figure (signed ratio error, %) | mirror_pmos_cc |
|---|---|
| least and greatest of the 40 samples | -0.759 / +0.925 % |
| mean | +0.078 % |
| sigma | 0.417 % |
| mean - 3 sigma / mean + 3 sigma | -1.172 / +1.328 % (stretch bound -1.5 / +1.5 %: met) |
| sigma against the bandgap budget (0.4 %, architecture section 2) | 0.017 % over |
| output current | 3.970 to 4.037 uA, sigma 0.0167 uA |

The bench printed a magnitude until review 2 (finding N6), so mirror_mismatch took its 3 sigma over folded
values, about 2.6 sigma of the signed error; the bench now prints the signed error, mirror_ratio bounds it at -1
and +1 %, and the 3 sigma above is taken about the true mean (+0.078 %). The last column of the sizing table
above (mean + 3 sigma of the magnitude) was taken with the folded bench and is kept as it was run. The sigma
(0.417 %) is 0.017 % over the 0.4 % that the bandgap's mismatch budget gives the branch-3/branch-b mirror; this
cell has 2 and 4 units, the bandgap's branches b and 3 have 1 and 2, so the bandgap's own mismatch row (not run
yet) is the judge.

## mirror_pmos_cc_lvt: the lvt cell

Why it exists (review 2, N1; architecture section 2): review 2 found VSG = 1.33 V for a 6/12 um pfet_01v8 unit
at 1 uA, tt, -20 C, and 0.83 V for pfet_01v8_lvt of the same size (figures of the review, not rerun here), which
leaves the amplifier no output range at VDD 1.62 V; so the bandgap's mirrors (bandgap_mirror, bandgap_cascode)
are lvt, and the lvt form is signed off as a second cell of signoff/primitives.toml.

Parameter set `[mirror_pmos_cc_lvt]` of designs/primitives.toml: the primitive mirror_pmos_cc with device
sky130_fd_pr__pfet_01v8_lvt, W 6 um, L 12 um (the lvt generator's lmin is 0.35 um, read from the kit's
sky130A.tcl), A 2 and B 4 units, row `D B A B B A B D`: the drawing of mirror_pmos_cc with the kit generator's lvt
unit (the same metal, plus lvtn). Bench `benches/primitives/mirror_lvt.sp` (mirror.sp on this cell); row
`mirror_lvt_ratio`, the project's own [[spec]] in signoff/primitives.toml, bounds the signed error at -1 and
+1 % at the points of the locked mirror_ratio (`signoff validate` accepts it). No mismatch row holds this cell:
the locked file has none for it and none was added; its mismatch figures are below as run.

| figure | value | run |
|---|---|---|
| drc (Magic full rules and the KLayout deck) | no violation | signoff run, above |
| lvs | 24 devices and 5 ports match | signoff run, above |
| pex wiring capacitance | 350.3 fF | signoff run, above |
| cell area | 2455.5 um2 | signoff run, above (mirror_pmos_cc_lvt.area_um2) |
| make check-geometry | ring closed round every device, 18 dummies in place, centroids of DA/DB coincide, at the grid's centre | 2026-12-25 01:30 UTC, same tree |
| mirror_lvt_ratio, ratio_err_pct (signed) | -5.9e-10 % to +1.1e-9 % over 30 points (5 corners x -20/27/85 C x 1.62/1.98 V); worst +1.1e-9 % at ss, 27 C, 1.98 V (bound -1 to +1 %): pass | signoff run, above |
| mismatch, 40 samples (seeds 1 to 40) at tt, 27 C, 1.8 V: least / greatest | -1.247 / +1.195 % | `signoff sim signoff/primitives.toml mirror_lvt --corner tt --samples 40`, 2026-12-25 01:33 UTC, commit 262520d with uncommitted changes; mean and sigma (n - 1) from the run's logs, as above |
| mean | +0.022 % | same run |
| sigma | 0.527 % | same run |
| mean - 3 sigma / mean + 3 sigma | -1.559 / +1.603 % | same run; outside the -1.5 / +1.5 % that mirror_mismatch sets the pfet_01v8 cell (no row judges the lvt cell) |
| sigma against the bandgap budget (0.4 %) | 0.127 % over | same run |
| output current | 3.950 to 4.048 uA, sigma 0.0211 uA | same run |

The lvt unit of the same W x L matches worse: sigma 0.527 % against 0.417 % for pfet_01v8, at the same seeds.
The bandgap's mirrors are lvt units of this size, and this cell's sigma is over the 0.4 % mirror share of the
Vref mismatch budget; the bandgap's own mismatch row (not run yet) will judge the sum.

The cascode form (sources = "branch", ports D<branch>..., G, S<branch>..., NW) has no standalone cell in
signoff/primitives.toml; it is drawn only as bandgap_cascode (designs/bandgap.toml), which `make check-geometry`
passed on the same tree (2026-12-25 01:30 UTC); drc, lvs and pex judge it only inside the bandgap's layout,
which is not drawn yet (rows bandgap:drc:bandgap, bandgap:lvs:bandgap and bandgap:pex:bandgap of signoff/pending).
