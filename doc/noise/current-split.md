# Noise attempt (a): current split

This is the first of the three attempts that the noise row's `out_of_reach` names. You find the other two in
`largest-capacitor.md` and `device-sizing.md`, and the budget by device in doc/bandgap.md, Noise.

## Change

The amplifier's tail went from 0.5 to 1 uA (bandgap_amp_bias width 3 to 6 um), so that the input pair, the
largest term of the budget, runs at twice the current and its white noise falls.

## Run

`benches/bandgap/noise_budget.py` on the tree of commit 6b561d1 (filter 16 units) with the tail's width set, and
`signoff sim signoff/bandgap.toml dc temp line startup_1ms --schematic` on a copy holding the same setting;
schematic, signoff's libs.tech/combined models, 2026-12-25.

| point | vn_uvrms before (uVrms) | vn_uvrms after (uVrms) |
|---|---|---|
| tt, 27 C, 1.8 V | 227.6 | 209.5 |
| ss, -20 C, 1.8 V | 209.2 | 194.6 |
| sf, 85 C, 1.98 V | 275.3 | not run |

The start-up sensor's tail and the PTAT loop's tail sit on the same bias line (nbias), so they doubled too, which
puts the supply current near 9.8 uA at ff, 85 C, 1.98 V by count. With the sensor's tail held at 1 uA the dc
operating point at tt and sf, -20 C, 1.62 V landed at Vref 1.10 V, and the 1 ms ramp at tt, -20 C ended at 772
and 872 mV.

## Verdict

Rejected. It gives 18 uVrms at tt, far from the 80 uVrms limit, and it breaks the start-up and the supply current.
