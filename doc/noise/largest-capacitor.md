# Noise attempt (b): the largest filter capacitor

This is the second of the three attempts that the noise row's `out_of_reach` names. You find the others in
`current-split.md` and `device-sizing.md`.

## Change

The MIM filter across R4 went from 16 to 20 units (13 to 16 pF), the most that the settle rows allowed with
margin at the time, to move the output pole down.

## Run

`benches/bandgap/noise_budget.py` on the tree of commit 6b561d1 with the filter at 20 units, and `signoff sim
signoff/bandgap.toml dc temp line startup_1ms --schematic` on a copy holding the same setting; schematic,
signoff's libs.tech/combined models, 2026-12-25. The design was committed as 4cc3f94.

| point | vn_uvrms at 16 units (uVrms) | vn_uvrms at 20 units (uVrms) |
|---|---|---|
| tt, 27 C, 1.8 V | 227.6 | 215.2 |
| ss, -20 C, 1.8 V | 209.2 | 198.3 |
| sf, 85 C, 1.98 V | 275.3 | 261.3 |

It costs 1,600 um2 of MIM plate, and settle_ramp_1ms rose from 38.3 to 46.8 us at its worst point (sf, -20 C,
1.62 V). dc, temp and line did not move. On the extracted layout of commit 9a96888 the same design gave 210.66
uVrms at tt, 27 C and 255.78 at sf, 85 C, 1.98 V.

## Verdict

Kept, as the lowest-noise design that met every other binding row. The filter later went back to 12 units for
settling margin where resistors and capacitors are high (doc/bandgap.md, The filter's settling study), which
raised the worst point on the extracted netlist to 275.22 uVrms (`.ci/run` of commit 43b6238, 2026-12-26).
