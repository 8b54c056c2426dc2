# Mismatch attempt (b): the mirrors' area

This is the second of three attempts on the stretch row mismatch_sigma. The others are `mismatch-amplifier.md` and
`mismatch-mirror-overdrive.md`.

## Change

Larger mirror and cascode units at the same W/L of 0.5, so the same VSG: 8.5/17 um, then 10/20 um with the input
pair at 16/4 um. The cascode row must equal the mirror row (the paper's MP1a = MP1b).

## Run

As attempt (a): `signoff sim signoff/bandgap.toml mismatch --schematic --corner tt --samples 200` on the tree of
ab6048a with each setting, 2026-12-26; the supply rejection and the loop at sf, -20 C and 85 C, 1.62 and 1.98 V
by `signoff sim signoff/bandgap.toml ac loop headroom --schematic`. Sigma in % of Vref:

| setting | offset | branch-3 / branch-b mirror | the rest | Vref, all |
|---|---|---|---|---|
| the design of ab6048a | 0.665 | 0.847 | 0.520 | 1.436 |
| mirrors 8.5/17 um | 0.663 | 0.604 | 0.426 | 1.159 |
| mirrors 10/20 um, pair 16/4 um | 0.534 | 0.514 | 0.395 | 0.983 |

The rest falls with the mirrors too: the branch-a / branch-b ratio k enters Vref through ln(kN). With the mirrors at
10/20 um and the pair at 24/4 um, the supply rejection at 1 kHz fell to 50.6 dB at sf, -20 C, 1.62 V on the
schematic even with VBIASL at 360 mV (55.6 dB with today's mirrors), and the floorplan refused the mirror row: its
middle lies 17.8 um from its ring's tap, over the 15 um of latch-up reach, so the block needs another floorplan.

## Verdict

Rejected. 0.98 % on the schematic is a 40-sample draw's spread from the limit, at the price of the supply
rejection row and about 40 % more mirror area.
