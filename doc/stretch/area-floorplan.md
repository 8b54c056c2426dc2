# Area attempt (c): another floorplan

This is the third of three attempts on the stretch row area. The others are `area-segments.md` and `area-fold.md`.

## Change

The 7.5 um string of attempt (a) with the MOS children restacked so that no shelf is wider than about 220 um: the
mirror with comp, su_pullup and amp_bias in one ring; the cascode with the two long loads in a second; su_load and
ptat_out in a third beside the start-up switch; the amplifier's ring, the PNP field and su_sense above the string.
The mirror and the cascode cannot share one ring stacked: the middle of the pair would lie 23.3 um from a tap, over
the 15 um of latch-up reach.

## Run

`Bandgap.plan()` on the tree of commit ab6048a with those settings and that FLOORPLAN, 2026-12-26, as in attempt
(a). Not drawn or routed.

| floorplan | block outline |
|---|---|
| the shelves of attempt (a) | 291.2 x 156.9 um, 45,678 um2 |
| four rings, cascode with the loads | 220.8 x 180.2 um, 39,783 um2 |
| five rings, su_sense beside the PNPs (the least found) | 220.8 x 172.7 um, 38,127 um2 |

## Verdict

Not met; 38,127 um2 is the least found, undrawn. The children's own boxes take 23,725 um2 with the 7.5 um string
(12,430 of MOS devices and PNPs, 11,295 of string), so 30,000 um2 asks for 79 % of the outline under a child, where
rings for every 15 um of tap reach and children 80 to 130 um long in one row (amp_load and ptat_load 127 um, su_load
106, comp 105) give about 62 %. Below that the mirror family needs a form in two or more rows, as pair_nmos_grid
has, which the library does not draw yet.
