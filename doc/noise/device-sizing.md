# Noise attempt (c): device sizing

This is the third of the three attempts that the noise row's `out_of_reach` names. You find the others in
`current-split.md` and `largest-capacitor.md`.

## Change

Two sizings of the devices whose noise leads the budget:

- (c1) the amplifier's input pair at L 8 um instead of 4 um, for less flicker noise;
- (c2) the mirror and cascode units at 3/20 um instead of 6/12 um, for a higher overdrive and less white noise
  from the mirrors for the same current.

## Run

`benches/bandgap/noise_budget.py` on the tree of commit 6b561d1 with each setting, and `signoff sim
signoff/bandgap.toml dc temp line startup_1ms --schematic` on a copy holding the same settings; schematic,
signoff's libs.tech/combined models, 2026-12-25. vn_uvrms in uVrms:

| setting | tt, 27 C, 1.8 V | ss, -20 C, 1.8 V | sf, 85 C, 1.98 V |
|---|---|---|---|
| the design of 6b561d1 | 227.6 | 209.2 | 275.3 |
| (c1) pair L 8 um | 218.5 | 200.1 | 267.6 |
| (c2) mirrors 3/20 um | 187.9 | 173.2 | not run |
| (c1) with attempt (b) | 205.5 | 188.7 | 252.8 |

With (c1) every binding row was met, but lowest_supply rose from 1.41 to 1.51 V (stretch, missed) and the tail's
margin at fs, 85 C, 1.62 V fell from 24 to 8 mV. (c2), with (b), (c1), the tail bias at 3/20 um and the start-up
sensor's L at 4 um, gave 176.7 uVrms at tt and 160.5 at ss, -20 C, but drew 15.0 uA, gave tc_box 584 ppm/C and line
regulation 149 mV/V, and the 1 us ramps did not start at -20 C.

## Verdict

Both rejected.

## The bound

The kit's PNP flicker noise alone, Q1 and Q2 together, is 107 uVrms at tt, 27 C and 151 uVrms at sf, 85 C on the
extracted block. It lies below every pole that the settle rows allow (tau at most 9 us), so no filter across R4
removes it. It reaches VBE as VT over beta times the base current's relative noise, and so falls only as I^-0.35
with the PNP current. Bringing 151 to 80 uVrms takes (151 / 80)^(1 / 0.35), about 6 times the core current, about
30 uA against the 10 uA of supply_current, even with an ideal amplifier and noiseless mirrors. The row is out of
reach for this block within its supply current.
