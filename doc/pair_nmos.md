# pair_nmos and ring_ptap: design note and figures

The NMOS input pair of the bandgap's error amplifier (*A CMOS Bandgap Reference Voltage Generator for a CMOS
Active Pixel Sensor Imager*, section 2: the amplifier forces Va = Vb; here its NMOS pair sees Va and Vb directly,
design review DR8). Module `pigment_ring/primitives/pair_nmos.py`, template
`pigment_ring/templates/pair_nmos.spice.j2`, parameter sets `designs/primitives.toml`, bench
`benches/primitives/pair.sp`. The p-tap ring is `RingPtap` in `pigment_ring/primitives/rings.py`.

## What is drawn

- nfet_01v8 units of one W, L and nf = 1 (kit generator, guard 0, full metal), 0.3 um apart in a row (diffusions
  may not abut: each unit's diffusion fills its outline) and 0.32 um apart between rows.
- Pair rows of four units, A B B A, then B A A B, alternately, one row for each two units a side; an optional tail
  row (T T centred between two dummies each side, or T T T T) below them; a dummy at each end of every active
  row and a full row of dummies above and below. Dummies: gate, drain and source on SUB through metal1 to the
  ring.
- Metal2 tracks a row: S, DA, DB over the unit, GA along the bottom poly-contact strip, GB along the top one (the
  tail row: S, SUB and GT). With more than one active row, metal3 straps over the right-hand end dummies join each
  net's tracks through via2.
- A closed p+ tap ring (`sky130::subconn_guard_draw`: tap, licon, li) with mcon and metal1 all round, 0.6 um from
  the array, port SUB. Validation refuses a parameter set whose middle row would lie 15 um or more from the
  ring's tap (LU.2), since the ring is the only tap: 4 units a side over a 2-unit tail is refused at W = 4.66 um
  and taken at 4.655 um.
- Ports in order: DA, DB, GA, GB, S, (GT), SUB.
- Inside a block's shared p-tap ring (`ring = false`): no tap of its own, and a metal1 frame where the ring's
  metal1 would be carries SUB, the dummies and a tail row's sources. `dummies = "ends"` drops the dummy rows
  above and below, `dummies = "none"` also the row ends (one pair row without a 2-unit tail only, since more rows
  join their tracks over the end dummies; the cell then has no frame and no SUB pin). The latch-up distance is
  then the block's to check, against the shared ring's tap.

Signed-off cells (designs/primitives.toml): `pair_nmos`, W 5 um, L 10 um, 2 units a side (100 um2 a side, the
plan's mismatch budget, design review DR9), row D A B B A D; `pair_nmos_grid`, W 3 um, L 10 um, 4 units a side
over a 2-unit tail, rows D D T T D D / D A B B A D / D B A A B D, which proves the grid, the straps and the tail.

## Figures

`signoff run signoff/primitives.toml -v`, commit 2f8ecfd, 2026-12-24:

| figure | value | where |
|---|---|---|
| drc (Magic and KLayout) | no violation | pair_nmos, pair_nmos_grid, ring_ptap |
| lvs | pair_nmos 18 devices, 6 ports; pair_nmos_grid 30 devices, 7 ports match | ring_ptap: tool: row in signoff/pending (no device to match); stand-in tests/test_magic.py::test_ring_extracts_to_its_port[ring_ptap] |
| pex wiring capacitance | pair_nmos 46.8 fF, pair_nmos_grid 110.0 fF, ring_ptap 0 fF | `c` extraction |
| pair_balance, offset_mv | worst -2.2e-9 mV (bound -1 to 1 mV) | tt, -20 C, VDD 1.98 V; 30 points (5 corners x -20/27/85 C x 1.62/1.98 V) from -2.2e-9 to 1.9e-9 mV |
| pair_mismatch (stretch), 3 sigma | 1.18 mV (bound +-6 mV); sigma 0.38 mV | tt, 40 samples |
| bias at balance | 0.50 uA a side (400 kOhm loads, 1 uA tail) | every point |
| area | pair_nmos 1325.3 um2 (66.6 x 19.9 um); pair_nmos_grid 1485.2 um2 (66.6 x 22.3 um); ring_ptap 212.8 um2 (20.42 x 10.42 um) | signoff's area figures |

The bench sweeps VID from -20 to +20 mV in 10 uV steps, GA at 0.75 V + VID/2 and GB at 0.75 V - VID/2 (near the
bandgap's Va = Vb), and prints offset_mv, the VID at which V(DA) = V(DB).

The offset's sense was checked once, in a working copy of the bench that is not committed: with 1 mV added to GA's source in a copy
of the bench, `signoff sim signoff/primitives.toml pair --corner tt` printed offset_mv = -1 at both VDDs (the
input needed to balance the drains), so the figure has the right size and sign. The 0.38 mV sigma is inside the
0.65 mV that the bandgap's mismatch budget gives the amplifier (architecture section 2).

As for the mirror, the systematic figure of the extracted cell is at ngspice's arithmetic level: units of one
size and orientation, equal bench loads and no wire resistance in `c` extraction; the row catches wiring faults.

## What the geometry check found

Before the tail row's inner dummies (D D T T D D) were tied to the ring, `make check-geometry` printed
`FAIL pair_nmos_grid: dummy: the unit at row 1 column 1 is not tied off to SUB`; signoff's lvs had matched the
cell, because it drops shorted dummies before matching. The rails of an active row now run from the ring through
every dummy at that row's ends. The gap in the lvs check stands as the row own:lvs-floating-dummy of
signoff/pending, with the geometry check as its stand-in.
