# Area attempt (b): the string folded into more rows

This is the second of three attempts on the stretch row area. The others are `area-segments.md` and
`area-floorplan.md`.

## Change

The string folded into 5 rows instead of 3, to make it as narrow as the other shelves, with today's segments and
with the 7.5 um segments of attempt (a).

## Run

`Bandgap.plan()` on the tree of commit ab6048a with those settings, 2026-12-26, as in attempt (a).

| setting | string | block outline |
|---|---|---|
| 3.75 um, 5 rows | 190 x 100 um, 18,943 um2 | 291.2 x 184.3 um, 53,671 um2 |
| 7.5 um, 5 rows | 106 x 118 um | refused: the filter's MIM plate, 131.2 um wide, would overhang the string |

## Verdict

Rejected: every row of the fold adds its heads and tracks, and the mirrors' shelf still sets the width. A narrow
string also leaves the filter's plate no room.
