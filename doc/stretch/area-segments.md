# Area attempt (a): longer resistor segments

This is the first of three attempts on the stretch row area (the bandgap at most 30,000 um2). The others are
`area-fold.md` and `area-floorplan.md`.

## Change

The string's segments from 3.75 to 7.5 um long, half as many (R1 55, R2 12, R3 110, R4A 16, R4B 18, R5 10): each
segment's two contact heads and each row's metal2 tracks, which take more room than the bodies, are paid half as
often. R2 stays at the sizing's least count, 12.

## Run

`Bandgap.plan()` of pigment_ring/blocks/bandgap.py on the tree of commit ab6048a with those settings: the placement
that `make views` draws, and its outline, which is the box signoff measures (43,136 um2 for today's design, as in
the sign-off run). 2026-12-26. The counts were scaled by hand, not sized; this attempt measures area only.

| setting | string | block outline |
|---|---|---|
| today: 3.75 um, 441 segments, 3 rows | 296.2 x 61.0 um, 18,065 um2 | 296.2 x 145.6 um, 43,136 um2 |
| 7.5 um, 225 segments, 3 rows | 156.1 x 72.4 um, 11,295 um2 | 291.2 x 156.9 um, 45,678 um2 |

## Verdict

Rejected: the string shrinks by 6,770 um2, but the block does not. The shelf of the mirrors (mirror, cascode and
comp side by side, 291 um) holds the block's width, and the taller string adds height.

The 7.5 um segment also costs the temperature row: R2 at 12 segments leaves one R1 count 1.8 % of the ratio, and
no whole count sits between the zero-TC points of the two model sets. benches/bandgap/r1_study.py on the design of
61309df (2026-12-25) gave R1 54 a worst box TC of 26.2 ppm/C on sky130.lib.spice and 38.8 on signoff's set, and R1
55 50.0 ppm/C at ss on the kit's library (doc/bandgap.md, Sizing).
