# mirror_pmos_cc: design note and figures

The common-centroid PMOS mirror of the bandgap's branches (*A CMOS Bandgap Reference Voltage Generator for a
CMOS Active Pixel Sensor Imager*, section 2, Fig. 1: MP1, MP2 and MP3 carry kI, I and kI). Module
`pigment_ring/primitives/mirror_pmos_cc.py`, template `pigment_ring/templates/mirror_pmos_cc.spice.j2`,
parameter set `designs/primitives.toml`, bench `benches/primitives/mirror.sp`.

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
the 0.75 V of the plan's headroom stack (design review DR8); doc/review.md lists this as finding N1 for the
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

`signoff run signoff/primitives.toml -v` on a clean clone (commit 0ae6c97, 2026-12-24, `.ci/run` with an empty
HOME), parameter set of designs/primitives.toml (W 6 um, L 12 um, A 2, B 4 units):

| figure | value | where |
|---|---|---|
| drc (Magic full rules and the KLayout deck) | no violation | |
| lvs (Magic and netgen against the template) | 24 devices and 5 ports match | |
| pex wiring capacitance | 350.3 fF | `c` extraction |
| mirror_ratio, ratio_err_pct | worst 4.2e-10 % (bound 1 %) | fs, 27 C, VDD 1.98 V; 30 points (5 corners x -20/27/85 C x 1.62/1.98 V) from 1.3e-11 % to 4.2e-10 % |
| mirror_mismatch (stretch), 3sigma | 0.96 % (bound +-1.5 %) | tt, 40 samples |
| cell area | 2455.5 um2 (105.25 x 23.33 um, ring included) | signoff's lvs figure mirror_pmos_cc.area_um2 |

The ratio error of the extracted cell is at the level of ngspice's arithmetic: all units have one size and
orientation and the drains sit at one voltage, and `c` extraction adds no wire resistance, so the row measures
the wiring (a unit on the wrong drain or missing gives tens of %), not a gradient, which ngspice does not model.

## Weakness of the figure (listed, not mended)

The bench prints the ratio error as a magnitude, because signoff fails a figure that meets a lone maximum only
by being negative. The stretch row mirror_mismatch takes its 3 sigma of the same figure: of a magnitude the mean
is about 0.8 sigma and the spread about 0.6 sigma of the signed error, so mean + 3 sigma of the magnitude is
about 2.6 sigma of the signed error, not 3. At the measured 0.42 % the signed 3 sigma is 1.26 %, still inside
1.5 %, so the verdict holds, but the row is milder than its words for a larger spread.
