# Mismatch attempt (a): the amplifier's offset

This is the first of three attempts on the stretch row mismatch_sigma (sigma / mean of Vref at most 1 %). The
others are `mismatch-mirror-area.md` and `mismatch-mirror-overdrive.md`.

## Change

Larger amplifier devices, to cut the offset part of Vref's mismatch: the input pair from 8/4 um to 16/4 um a unit
(2 units a side, 128 um2 a side), and, apart, the load from 1.35/20 um to 5.4/20 um a unit (4 times the area).

## Run

`signoff sim signoff/bandgap.toml mismatch --schematic --corner tt --samples 200` at 27 C and 1.8 V on the tree of
commit ab6048a with each setting, then `benches/bandgap/mismatch_table.py`; schematic, signoff's
libs.tech/combined models, 2026-12-26. Sigma in % of Vref:

| setting | offset | branch-3 / branch-b mirror | the rest | Vref, all |
|---|---|---|---|---|
| the design of ab6048a | 0.665 | 0.847 | 0.520 | 1.436 |
| pair 16/4 um | 0.536 | 0.847 | 0.520 | 1.376 |
| load 5.4/20 um | 0.646 | 0.850 | 0.519 | 1.426 |

## Verdict

Not enough alone. Twice the pair's area takes the offset part down by the square root of two, and the load hardly
counts: its gm is small beside the pair's. The mirrors carry most of the spread.
