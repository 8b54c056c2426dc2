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

## Figures

Run: `signoff run signoff/primitives.toml -v` at commit 1b4dcf0, 2026-12-24 (extracted netlist, C only; the
kit's libs.tech/combined models that signoff includes).

| corner | temp (C) | ratio_err_pct (%) | R1 (kOhm) | R3 (kOhm) | one segment (kOhm) |
|---|---|---|---|---|---|
| tt, ss, ff, sf, fs (the five agree to 5 digits) | -20 | 0.0031 | 118.36 | 236.70 | 29.588 |
| | 27 | 0.0031 | 118.36 | 236.71 | 29.589 |
| | 85 | 0.0031 | 118.32 | 236.63 | 29.579 |

(R and segment values from `signoff sim signoff/primitives.toml res` on the same sources.)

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

## Not done here

- Resistor mismatch (the plan's 0.3 % ratio sigma budget, DR9) is not run: the locked specification has no
  mismatch row for the string; the bandgap's mismatch_sigma row will take it in.
- The bandgap's own string (R1, R2, R3, R4 with the sizing script's counts) waits for own:sizing-script.
