# pierce: design note and datasheet

The Pierce amplifier drives a 4 MHz crystal between its pins XIN and XOUT: an inverting NMOS gm stage loaded by a
cascoded PMOS current source, with a feedback resistor Rf that holds XIN at XOUT's DC level. Its current is
56 times the bandgap's PTAT current IPTAT, so its weak-inversion gm stays nearly constant over temperature. The
crystal and its load capacitors are the board's; you place the cell, tie IBIAS to the bandgap's IPTAT and the pins
to the crystal. There is no amplitude regulation.

Its code is `pigment_ring/blocks/pierce.py` and `pigment_ring/templates/pierce.spice.j2`, its parameters
`designs/pierce.toml`, its sign-off `signoff/pierce.toml`, its benches `benches/pierce/`. The cell has no layout yet:
signoff judges each row on the schematic (the `ROW/schematic` items) and lists the rows themselves as open.

## The crystal

Every bench includes `benches/pierce/crystal.sp`, which holds the crystal once:

| crystal | value |
|---|---|
| cut, frequency | AT-cut fundamental, fs = 4.000 MHz |
| R1 (ESR) | 150 Ohm, the datasheet maximum, in every bench (60 Ohm typical) |
| C1, L1 | 12.0 fF; L1 = 1 / ((2 pi fs)^2 C1) = 131.9 mH |
| C0 | 4.0 pF |
| Q at 150 Ohm | 22,100 |
| load | CL = 8 pF: 16 pF from each pin to VSS (board and pad) |
| drive level | at most 100 uW |

## Pins

| pin | what |
|---|---|
| VDD | 1.62 to 1.98 V |
| VSS | ground and substrate |
| XIN | the gm stage's gates; the crystal's first terminal |
| XOUT | the gm stage's drains and the source's output; the crystal's second terminal |
| IBIAS | sinks the bias current, 0.43 uA at 27 C from the bandgap's IPTAT, into a diode-connected NMOS near 0.63 V |

## Circuit

| role | cell (designs/pierce.toml) | what |
|---|---|---|
| gm stage | pierce_gm (pair_nmos) | nfet_01v8 50/0.5 um, one row A B B A (4 units) with a dummy at each end; drains on XOUT, gates on XIN |
| input mirror | pierce_nref (pair_nmos) | nfet_01v8 2/12 um: side A (2 units) the diode on IBIAS, side B (2 units) the cascode bias's current |
| first stage | pierce_nout (pair_nmos) | the same units, 16 on IBIAS's gate into the source's diode: 1:8 |
| output source | pierce_source (mirror_pmos_cc) | pfet_01v8_lvt 4/2 um: branch A (2 units) the diode, branch B (14 units) the output: 1:7 |
| cascode | pierce_cascode (mirror_pmos_cc, sources a branch) | the same units, gates on pc; A's drain is the diode's gate pg, B's drain XOUT |
| cascode bias | pierce_cbias (mirror_pmos_cc) | one pfet_01v8_lvt 1/20 um unit, diode-connected on pc, fed by nref's side B |
| Rf | pierce_rf (res_string) | 14 segments of res_xhigh_po_1p41, 1.41 x 100 um, in series: 2.07 MOhm at tt, 27 C |

The bias scales in two stages, 1:8 in NMOS and 1:7 in PMOS, not in one 1:56 mirror. The cascode is the wide-swing
kind: pc sits one long diode's VSG under VDD, which leaves the source row 0.27 to 0.42 V of VSD (its saturation
voltage is 0.13 to 0.25 V) and the cascode saturated up to XOUT of about 0.9 V at 1.62 V. The NMOS units are 12 um
long because the first stage's drains sit about 0.5 V over the diode's; at 4 um the amplifier's current came out
4.7 % over 56 IPTAT, at 12 um 2.1 %.

Rf takes 14 long segments rather than a folded string of short ones: each segment is the kit's voltage-dependent
resistor, which the transient evaluates at every step, and 70 segments of 20 um made the osc bench 3.7 times
slower (25 us of the oscillator in 21.6 s against 5.8 s, reltol 1e-4).

## Sizing

gm_crit = R1 w^2 CA CB (1 + C0 / CA + C0 / CB)^2 = 54.6 uS. The design takes gm near 0.55 mS at the worst point of
the margin row, where |Rneg| is about 1.35 kOhm, so that the envelope grows at about (|Rneg| - R1) / (2 L1) = 4,500
/s. gm / I came from simulation at the corners of the margin row: the four gm units' gm and current at the
operating point gave 541 uS at 20.6 uA at tt, -20 C (26.2 /V) and 570 uS at 29.2 uA at 85 C (19.5 /V), 1.8 V; 56
IPTAT makes up for gm / I falling with temperature. The bias bench at every point of the rows (on the schematic,
`signoff sim signoff/pierce.toml bias --schematic`, the tree of commit 5ca772d, 2026-12-26):

| corner | supply current at -20 / 27 / 85 C, 1.62 V (uA) | gm at -20 / 27 / 85 C, 1.62 V (uS) | XOUT's DC level at 27 C (V) |
|---|---|---|---|
| tt | 23.76 / 28.19 / 33.71 | 536 / 554 / 566 | 0.547 |
| ss | 23.65 / 28.08 / 33.55 | 534 / 552 / 563 | 0.563 |
| ff | 23.87 / 28.32 / 34.02 | 539 / 557 / 572 | 0.531 |
| sf | 23.65 / 28.08 / 33.54 | 534 / 552 / 563 | 0.518 |
| fs | 23.89 / 28.39 / 34.35 | 539 / 558 / 578 | 0.576 |

At 1.98 V the current is 1.1 to 1.7 % higher and gm 1.0 to 1.6 %. The supply current is the gm stage's 56 IPTAT
plus the bias branches' 10 IPTAT. gm moves 8 % over the rows' points while the current moves 46 %.

## Bias in the benches

The benches feed IBIAS from `benches/pierce/ptat.inc`: a PTAT current source, 0.4278 uA x T / 300.15 K, from a
supply of its own, so the VDD source carries the amplifier's current alone. Its value is the bandgap's IPTAT at tt,
27 C from the iptat bench (doc/bandgap.md, PTAT output IPTAT), where the five corners lie within 0.1 % of it and the
slope within 1 % of PTAT.

The bias chain (tests/test_pierce.py, tt, 1.8 V): the gm stage's current against 56 times the source.

| temperature | amplifier's current | 56 IPTAT | error |
|---|---|---|---|
| -20 C | 20.65 uA | 20.21 uA | +2.2 % |
| 27 C | 24.46 uA | 23.96 uA | +2.1 % |
| 85 C | 29.22 uA | 28.59 uA | +2.2 % |

## Benches

| bench | what | figures |
|---|---|---|
| bias.sp | the operating point; an .ac at 1 kHz with XOUT at AC ground | idd_ua (the amplifier's supply current), gm_us (gm less Rf's 0.5 uS), xout_v |
| negr.sp | .ac at fs with the motional arm left out (C0 and the load kept), 1 A between XIN and XOUT | margin = -Re(Z) / R1, rneg_ohm, xneg_ohm |
| osc.py with osc.sp | the whole oscillator from its operating point, the motional current preset for 0.3 Vpp at XOUT, then for 1 mVpp; 1,000 cycles each (250 us at steps of at most 5 ns) | amp_vpp, the swing of V(XOUT) over the last 20 cycles of the 0.3 Vpp run, or 0 unless the motional swing over the last 20 cycles exceeds that over the first 20 in both runs; swing_vpp, grow_large, grow_small |

The preset: a current source across L1 in `crystal.sp` circulates the preset current through L1 at the operating
point (L1 is a short at DC) and stops at the first step, so the transient starts from the amplifier's operating
point with the motional current at its peak. A motional current of amplitude Im swings XOUT by Im / (w (Cpin / 2 +
C0)) peak to peak, 90.5 uA for 0.3 Vpp. The motional swing is read across R1.

osc.py runs osc.sp on the cell that signoff gives, and `pigment_ring/oscillator.py` takes the figures from its
waveforms. You run one point with `signoff sim signoff/pierce.toml osc --schematic --corner tt`.

## Figures on the schematic

`signoff run signoff/pierce.toml` on the tree of commit 5ca772d (2026-12-26, 8 cores): 12.4 minutes wall, 81
core-minutes; spec 406 s for 35 osc points and 30 negr points, the fault 338 s. One osc point (its two runs) took
about 74 s of one core, a negr point under a second. The fault pierce_gm_deleted was caught: amp_vpp 0 V at all 30
points.

| row | limit | worst point | figure |
|---|---|---|---|
| oscillates | amp_vpp >= 0.3 V | ss, -20 C, 1.62 V | 0.494 V (30 values from 0.494 to 0.598 V) |
| negative_resistance_margin (stretch) | >= 5 x R1 | sf, -20 C, 1.62 V | 8.90 x (30 values from 8.90 to 9.62) |

At slow and cold, ss, -20 C, 1.62 V, amp_vpp is 0.494 V, the row's worst point; at fast and hot on the low supply,
ff, 85 C, 1.62 V, 0.589 V. In both runs of every point the motional swing grew over the 1,000 cycles.

Not yet measured: startup_time and phase_noise_1khz (their benches come with the layout), and every row on the
extracted netlist.
