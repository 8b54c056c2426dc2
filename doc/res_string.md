# res_string: design note and figures

The bandgap's resistors (*A CMOS Bandgap Reference Voltage Generator for a CMOS Active Pixel Sensor Imager*,
section 2: R1, R2, R3 = k R1 and R4) as whole segments of one res_xhigh_po string, so their ratios are segment
counts. Module `pigment_ring/primitives/res_string.py`, template `pigment_ring/templates/res_string.spice.j2`,
parameter set `designs/primitives.toml` [res_string], bench `benches/primitives/res.sp`.

## What is drawn

- Segments: sky130_fd_pr__res_xhigh_po_W of one width (1.41, 2.85 or 5.73 um: design review DR9 asks 1.41 um or
  more) and one length, all drawn by one call of the kit's generator (nx = every segment, guard 0), so they stand
  at the generator's own pitch (w + 0.48 um) under one merged implant.
- Order: the resistors' segments interleaved about the row's centre (the mirror's common-centroid order; at most
  one resistor with an odd count), one dummy segment at each end. The signed-off cell, R1 4 and R3 8 segments
  (drawn ratio 2, as R3 = k R1 with k = 2), 1.41 x 20 um each:

      D R3 R1 R3 R3 R1 R3 R3 R1 R3 R3 R1 R3 D

- Series joins on metal2 tracks, alternately over the top and the bottom heads (a metal1 finger from the head to
  its track, via1); tracks that overlap in x take separate levels. Each resistor's two ends run on their own
  metal2 tracks to the right-hand edge, where the ports are labelled (<R>_1 at the first segment, <R>_2 at the
  last). The dummies' heads are tied on metal1 to the ring.
- A p+ tap ring (ring_ptap's drawing) 1.2 um from the string and its tracks, port SUB (the resistors' body).
- Ports in order: R1_1, R1_2, R3_1, R3_2, SUB. The template lists every segment; netgen joins each resistor's
  series segments (the kit's setup adds their lengths) and matches the two resistors.

With `ring = false` the string draws no tap ring: a metal1 frame in the ring's place carries SUB and the
dummies' ties, and the cell's box and pins stay as with the ring. The bandgap's string is drawn so (doc/bandgap.md,
Layout).

## Figures

Run: `signoff run signoff/primitives.toml -v` at commit 1b4dcf0, 2026-12-24 (extracted netlist, C only; the
kit's libs.tech/combined models that signoff includes).

| corner | temp (C) | ratio_err_pct (%) | R1 (kOhm) | R3 (kOhm) | one segment (kOhm) |
|---|---|---|---|---|---|
| tt, ss, ff, sf, fs (the five agree to 5 digits) | -20 | 0.0031 | 118.36 | 236.70 | 29.588 |
| | 27 | 0.0031 | 118.36 | 236.71 | 29.589 |
| | 85 | 0.0031 | 118.32 | 236.63 | 29.579 |

(R and segment values from `signoff sim signoff/primitives.toml res` on the same sources.) The bench forces 1 uA into
R1_1 and into R3_1, far ends on ground as in the bandgap, and prints ratio_err_pct = |(R3 / R1) / 2 - 1| x 100,
r1_kohm, r3_kohm and r_segment_kohm = R3 / 8 (one segment with its two heads).

- Row res_ratio (at most 1 %): met at all 15 points, worst 0.0031 % (ss, 27 C).
- Sheet resistance the bench implies: one segment 29.589 kOhm at 27 C, taken over its drawn 20 / 1.41 squares,
  is 2086 Ohm/sq against the kit's nominal 2000 Ohm/sq (rho of the generator's defaults). Hand value from the
  model's own geometry (leff = l - 0.0592 um, weff = w - 0.056 um, heads 188.2 / (weff + 1.41) Ohm each):
  2000 x 19.9408 / 1.354 + 2 x 68.09 = 29.591 kOhm, 0.007 % from the simulated segment.
- Area: 900.23 um2 (ring included); wiring capacitance of the extracted string 29.48 fF.
- Geometry check: PASS res_string: ring closed round every device, 2 dummies in place, centroids of R1_1/R3_1
  coincide, at the grid's centre. The resistors are found from the GDS alone: each poly.res body is a segment,
  and segments joined through unlabelled nets form one resistor named by its labelled ends
  (tests/test_geometry.py::test_resistors_side_by_side_fail_centroid draws R1 left of R3 and gets FAIL centroid).

## A finding: no temperature coefficient under signoff's models

The segment's value hardly moves with temperature in signoff's runs (29.588 / 29.589 / 29.579 kOhm at -20 / 27 /
85 C). A one-segment ngspice run shows why: with the kit's libs.tech/combined models (signoff's), res_xhigh_po's
body is a voltage-dependent resistor whose model tc1 = -1.47e-3 /K is not applied by ngspice-45 (29.590 /
29.591 / 29.581 kOhm), while a plain resistor with the same model tc1 in the same deck changes by -8.5 % from 27 to
85 C, and the kit's sky130.lib.spice gives the segment 30.73 / 28.60 / 26.44 kOhm. The ratio row does not depend
on it; the bandgap's temperature rows do (design review DR1). It stands in signoff/pending as the tool: row
own:res-xhigh-po-tc, with tests/test_res_string.py::test_kit_library_gives_the_segment_its_temperature_coefficient
as the stand-in (runs of 2026-12-24, ngspice-45).

## Folded string (rows)

`rows` (odd, 1 to 9; default 1) folds the string into rows stacked in y, for a floorplan that cannot take one
row 836 um long (designs/bandgap.toml [bandgap_res]). rows = 1 draws and netlists exactly as before: `make views`
at d7ceac7 wrote every existing cell's build/tcl/*.tcl and build/netlists/*.spice byte for byte as at 3043e42.

- Split (`fold_shares`): each resistor's count n is split symmetrically in y. Rows i and rows - 1 - i take the
  same even share, the even number nearest n / rows (the lower on a tie, and smaller while the outer rows would
  hold more than n); the middle row takes the rest, so only the middle row can hold the string's one odd count
  and every row passes the common-centroid rule. A share may be 0: a resistor of 1 to 3 segments over 3 rows (or
  up to 9 over 9 rows) lies in the middle row only, one of 4 segments over 3 rows in the two outer rows only
  (2 0 2); its series chain skips the rows where it has none. The bandgap's 109 24 218 32 36 20 over 3 rows:
  outer rows 36 8 72 10 12 6, middle row 37 8 74 12 12 8; over 5 rows: outer rows 22 4 44 6 8 4, middle row
  21 8 42 8 4 4.
- Rows: each row is its own common-centroid order of its shares, a dummy at each end, padded with dummies to the
  longest row's length (plus one where the middle row's parity asks it). The middle row is padded equally at
  both ends; an outer row whose padding is odd puts the odd dummy on the left below the middle and on the right
  above it, so the two rows' offsets cancel and each resistor's segment centroid is the string's centre in x and
  in y. The rows stand at one pitch in y (each row's tracks and poly 0.6 um clear of the next row's).
- Drawing: one call of the kit's generator a row (nx = the row's segments, guard 0), one p+ tap ring round all
  rows. In a row, a resistor's chunk is a series chain on metal2 tracks as in the one-row string; each chunk's two
  ends run on metal2 to the right, and metal1 verticals in the right margin (0.3 um wide at a 0.6 um pitch, via1
  at each end) join chunk j's end to chunk j + 1's start, chunks taken from the bottom row up. <R>_1 is the first
  chunk's start and <R>_2 the last chunk's end, both on metal2 runs ending at the right-hand edge, past the
  verticals; pins() and bbox as in the one-row string. The dummies' heads are tied to the ring on metal1 at the
  left, and at the right through via1 and a metal2 strap over the verticals to via1 on the ring.
- Template: every segment with its two nets as before; a series node shared by two rows is one net. The header
  comment shows each row.
- check-geometry reads one pattern a row from the bottom (pigment_ring/checks/geometry.py, expect()).

Signed-off cell `res_string_folded` (designs/primitives.toml): the bandgap's six resistors scaled down, R1 5,
R2 4, R3 10, R4A 2, R4B 6, R5 2 segments of 1.41 x 3.75 um in 3 rows, rows from the top:

      D R3 R4B R2 R1 R3 R3 R1 R2 R4B R3 D D
      D D R5 R4B R4A R3 R1 R3 R4A R4B R5 D D
      D D R3 R4B R2 R1 R3 R3 R1 R2 R4B R3 D

Runs of 2026-12-25 at commit d7ceac7 (`PYTHONPATH=. python3 -m pigment_ring views --jobs 3`, then the commands
named):

| cell | rows | bbox (um, ring included) | area (um2) | Magic + KLayout drc | lvs | check-geometry |
|---|---|---|---|---|---|---|
| res_string_folded | 3 | 32.31 x 51.27 | 1656.5 | pass, no violation | 39 devices and 13 ports match | PASS, 10 dummies, centroids coincide at the grid's centre |
| res_string (one row, unchanged) | 1 | 29.40 x 30.62 | 900.23 | pass, no violation | 14 devices and 5 ports match | PASS |

drc and lvs: `signoff run signoff/primitives.toml --only drc,lvs -v` (the other primitives pass drc; lvs of the
three rings stays open as before, their signoff/pending rows); check-geometry:
`PYTHONPATH=. python3 -m pigment_ring check-geometry build/gds` (30 cells, 0 findings).

The bandgap's own string folded (a throwaway design file with [bandgap_res]'s parameters, not a cell of
designs/; drawn with pigment_ring.magic.run_one, then Magic's `drc style drc(full); drc check` on its GDS, and
signoff's drc and lvs through a throwaway configuration, `signoff run ... --only drc,lvs -v`, same date and
commit):

| rows | columns a row | row pitch (um) | verticals | bbox (um, ring included) | area (um2) | Magic drc(full) | signoff drc / lvs | check-geometry |
|---|---|---|---|---|---|---|---|---|
| 1 (the bandgap's string before its layout) | 441 | - | 0 | 836.43 x 21.57 | - | not run here | not run here | PASS (make views) |
| 3 | 153 | 19.35 | 12 | 299.91 x 60.87 | 18256 | 0 errors | pass / 459 devices, 13 ports match | PASS |
| 5 | 91 | 19.35 | 24 | 189.93 x 99.57 | 18911 | 0 errors | pass / 455 devices, 13 ports match | PASS |

The bandgap takes rows = 3 (designs/bandgap.toml): its string, bandgap_res, is signed off as a cell of
signoff/bandgap.toml (drc no violation, lvs 459 devices and 13 ports, pex; signoff run at commit 9a96888,
2026-12-25) and checked in place in the block by make check-geometry (doc/bandgap.md, Layout).

Not run: the extraction (pex) and the res bench on res_string_folded (the locked res_ratio row judges the cell
res_string only; the folded cell has no spec row), a whole `signoff run signoff/primitives.toml`, and the
bandgap's parameter set folded in designs/bandgap.toml (bandgap_res is still one row; its rows wait for the
block's floorplan).

## Not done here

- Resistor mismatch (the plan's 0.3 % ratio sigma budget, DR9) is not run: the locked specification has no
  mismatch row for the string; the bandgap's mismatch_sigma row will take it in.
- The bandgap's own string (R1, R2, R3, R4 with the sizing script's counts) waits for own:sizing-script.
