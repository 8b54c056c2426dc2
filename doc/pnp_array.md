# pnp_array and ring_pnp: design note and figures

The 1:N PNP array of the bandgap: the k and N method of *A CMOS Bandgap Reference Voltage Generator for a CMOS
Active Pixel Sensor Imager*, section 2, equation 2, sets dVBE = VT ln(kN) between Q1, at k times the current,
and N units Q2 in parallel (k = 2, N = 5: VT ln 10 = 59.5 mV at 27 C, 198.4 uV/K). Module
`pigment_ring/primitives/pnp_array.py` (PnpArray, RingPnp), templates `pigment_ring/templates/pnp_array.spice.j2`
and `ring_pnp.spice.j2`, parameter sets `designs/primitives.toml`, bench `benches/primitives/pnp.sp`.

## What is drawn

- Units: sky130_fd_pr__pnp_05v5_W3p40L3p40 (vertical PNP: 3.4 x 3.4 um p+ emitter, n-well base, p-substrate
  collector), placed by the kit's generator (`magic::gencell`, which places the kit's fixed cell) at the pitch
  the generator steps its own arrays by (xstep = ystep = 6.44 um, read from sky130A.tcl at run time). Each unit
  is 6.7 um square, so neighbours share their collector tap ring.
- Pattern (parameters tile, n, dummy_rings): Q1 at the centre of a tile x tile block, the N Q2 units round it at
  offsets summing to zero (even N: opposite pairs; odd N: the triple (+1, 0), (-1, +1), (0, -1) and pairs), so the
  Q2 centroid is Q1's centre exactly; the tile's other places and dummy_rings rings round the tile hold dummies.
  A count that no such pattern fits is refused (tile 3: N even 2..8 or odd 3..5). The signed-off cell, tile 3,
  N 5, one dummy ring, rows from the bottom (1 Q1, 2 Q2, D dummy):

      D D D D D
      D 2 D 2 D
      D D 1 2 D
      D 2 2 D D
      D D D D D

  3 dummies in the tile and 16 round it.
- Dummies: emitter and base on C (a metal1 bridge from the emitter over the base pad down to the collector ring,
  mcon at both ends), so each is off (VEB = 0) and no base well floats.
- Routing: a metal1 pad with mcon on each unit's base ring; metal2 tracks over every tile row for B, E1 (centre
  row) and E2; via1 to the active units' emitter metal1 and base pads; metal3 straps over the right-hand column
  join B and E2 between rows.
- ring_pnp: a closed p+ tap ring (`sky130::subconn_guard_draw`, with mcon and metal1 all round) 0.8 um from the
  field, port C, joined by li spokes (one a unit a side) to the outer units' collector rings. Its own cell is
  the same ring alone (centre line 34.06 um square).
- Ports in order: E1, E2, B, C. Device pins in the template: collector, base, emitter (the kit model's order).

## Figures

Run: `signoff run signoff/primitives.toml -v` at commit f7b830e, 2026-12-24 (extracted netlists, C only), and
`signoff sim signoff/primitives.toml pnp` on the same sources for the printed side figures. The bench forces 2 uA
into E1 and 1 uA into E2 (0.2 uA a Q2 unit), as the bandgap biases them, with B and C on ground, and prints
dvbe_slope_err_pct, the least-squares slope of V(E1) - V(E2) over the sweep against 198.4 uV/K.

| corner (27 C, 1.8 V; temperature swept -20..85 C in the bench) | dvbe_slope_err_pct (%) | slope (uV/K) | dVBE at 27 C (mV) |
|---|---|---|---|
| tt | 1.737 | 201.87 | 60.287 |
| ss | 1.739 | 201.87 | 60.295 |
| ff | 1.735 | 201.86 | 60.279 |
| sf | 1.718 | 201.83 | 60.245 |
| fs | 1.780 | 201.95 | 60.304 |

- Row pnp_dvbe_slope (at most 5 %): met at every corner, worst 1.780 % at fs.
- dVBE at 27 C against VT ln 10 = 59.5 mV (hand, k_B T/q = 25.85 mV): 60.29 mV at tt, 1.3 % above. The slope is
  1.7 % above (k/q) ln 10. The kit's model card has a temperature coefficient of its emission coefficient
  (tnf1 = 5.972e-6 /K) and a base recombination current (ise, ne = 1.64); which of them makes the excess was not
  separated by simulation.
- Area: pnp_array 1188.9 um2 (34.48 x 34.48 um, the ring's outer edge), against the plan's ~1,600 um2 for the PNP
  field with its ring (architecture section 2, area budget); ring_pnp alone 1188.9 um2.
- Wiring capacitance of the extracted array: 27.17 fF (signoff pex).
- Geometry check (`make check-geometry`): PASS pnp_array: ring closed round every device, 19 dummies in place,
  centroids of E1/E2 coincide, at the grid's centre. PASS ring_pnp.
- LVS: 25 devices and 4 ports match. ring_pnp alone: signoff's lvs refuses a schematic with no device, so its
  lvs row stays open as a `tool:` row of signoff/pending; tests/test_magic.py::test_ring_extracts_to_its_port
  [ring_pnp] stands in (Magic extracts the ring to one net, C, and no device).
- Planted faults, both caught in the same run: q2_unit_dropped (the layout writer skips the last Q2 unit; lvs of
  pnp_array fails, count 5 in the schematic against 4 in the layout) and pnp_ring_removed (make check-geometry
  prints FAIL pnp_array: ring, for every unit outside the largest hole of the p+ tap band, and the dummies no
  longer reach the labelled C).
- The bench's slope arithmetic is tested on made-up straight lines against the hand value |s/s0 - 1| x 100
  (tests/test_pnp_array.py: the target slope, twice it, 4.9 % and 5.1 % over, 5.1 % under, and the reversed
  sign); a deck whose V(E1) is missing fails.

## The third group Q3 (pnp_array_q3; the bandgap's PTAT loop, design review DR11)

`n3` puts a third group Q3 (emitter E3, port between E2 and B) on the tile's places that Q2 leaves, with its
centroid on Q1 too: for odd n3 the triple opposite Q2's, (-1, 0), (+1, -1), (0, +1), then pairs; a count that
fits no centred pattern is refused with the counts that do (tests/test_pnp_array.py). Its metal2 track runs at
3.3 um over a unit row (between E1's at 2.6 and E2's at 4.0) and joins the metal3 straps as a fourth net. The
3 x 3 tile with N = 5 and n3 = 3 has no dummy left in the tile, rows DDDDD / D223D / D312D / D232D / DDDDD from
the bottom. The cell pnp_array_q3 of designs/primitives.toml draws it alone: `signoff run signoff/primitives.toml
--only drc,lvs,pex` on the tree of commit 6b561d1 (2026-12-25): drc clean, lvs 25 devices and 5 ports match, pex
42.76 fF of wiring; `make check-geometry` finds the ring closed, 16 dummies in place and the centroids of
E1/E2/E3 together at the grid's centre.

## Not done here

- Mismatch of dVBE (the kit's PNP mismatch parameters) is not run: the locked specification has no mismatch row
  for the array; the bandgap's mismatch_sigma row will take it in.
- The bandgap's own fault q2_unit_dropped (bandgap:faults:q2_unit_dropped) waits for the bandgap layout.
