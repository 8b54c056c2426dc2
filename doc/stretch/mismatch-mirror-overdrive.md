# Mismatch attempt (c): the mirrors' overdrive

This is the third of three attempts on the stretch row mismatch_sigma. The others are `mismatch-amplifier.md` and
`mismatch-mirror-area.md`.

## Change

Mirror and cascode units at the longest length the kit's lvt models bin, 20 um, and W/L 0.3 (6/20 um) or 0.4
(8/20 um), for a larger overdrive; the input pair at 24/4 um.

## Run

As attempt (a), on the tree of ab6048a, 2026-12-26; the supply rejection, the loop and the headroom at sf and fs,
-20 C and 85 C, 1.62 and 1.98 V by `signoff sim signoff/bandgap.toml ac loop headroom --schematic`. Sigma in % of
Vref:

| setting | offset | branch-3 / branch-b mirror | the rest | Vref, all |
|---|---|---|---|---|
| mirrors 8/20 um, pair 24/4 um | 0.459 | 0.517 | 0.396 | 0.940 |
| mirrors 6/20 um, pair 24/4 um | 0.431 | 0.512 | 0.393 | 0.913 |

With the mirrors at 6/20 um the first mirror left saturation at sf, 1.62 V (MP1a's VDS 53 mV under its vdsat at
-20 C, with VBIASL at 360 mV), the supply rejection at 1 kHz fell to 42.7 dB there (37.5 dB with VBIASL at 405 mV),
and the main loop's gain margin fell to 10.0 dB at sf, -20 C, 1.98 V on the schematic, where the extraction takes
off a few dB more.

## Verdict

Rejected: the binding loop row and the supply rejection row fail.

## The bound

In strong inversion a mirror's ratio error from threshold mismatch is 2 sigma(Vt) / Vov, and with sigma(Vt) = Avt /
sqrt(W L) and Vov = sqrt(2 I L / (mu Cox W)) it comes to 2 Avt sqrt(mu Cox / (2 I)) / L: the width drops out. The
kit's lvt models stop at L = 20.2 um, and the current is held by supply_current_rc (9.30 uA of 10 at ff_rc_low,
85 C, 1.98 V). So the branch-3 / branch-b part stays near 0.51 % whatever the width, as the runs show (0.512 to
0.517 % at L = 20 um for W/L 0.3 to 0.5), and with the rest at 0.39 % and the offset at 0.43 % or more the whole
stays near 0.9 %. A 40-sample sigma spreads about 11 %, so the row cannot be held at 1 % with the margin a 500-sample
figure near 0.9 % asks. Not tried: two units in series for twice the length, which the mirror primitive does not
draw.
