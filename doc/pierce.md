# pierce: design note and datasheet

The Pierce amplifier drives a 4 MHz crystal between its pins XIN and XOUT: an inverting NMOS gm stage loaded by a
cascoded PMOS current source, with a feedback resistor Rf that holds XIN at XOUT's DC level. Its current is
56 times the bandgap's PTAT current IPTAT, so its weak-inversion gm stays nearly constant over temperature. The
crystal and its load capacitors are the board's; you place the cell, tie IBIAS to the bandgap's IPTAT and the pins
to the crystal. There is no amplitude regulation.

Its code is `pigment_ring/blocks/pierce.py` and `pigment_ring/templates/pierce.spice.j2`, its parameters
`designs/pierce.toml`, its sign-off `signoff/pierce.toml`, its benches `benches/pierce/`. `make views` draws it
(build/gds/pierce.gds), and signoff judges every row on its extracted netlist (parasitics rc). Unless a line says
otherwise, the figures below are from runs of 2026-12-26 on the 8-core machine: oscillates and the margin from
`signoff run signoff/pierce.toml` on the working tree of commit 4f65fd1; the start-up (its 6 ms form) and the phase
noise from `signoff sim signoff/pierce.toml osc --at temp=27 --at vdd=1.8` and `pn` on the tree of commit d00eacd;
the bias bench from `signoff sim` on the extraction of 4f65fd1. The layout and the circuit are the same in both
trees.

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
| IBIAS | sinks the bias current, 0.43 uA at 27 C from the bandgap's IPTAT, into a diode-connected NMOS near 0.63 V; the benches' PTAT source matches IPTAT on signoff's models only (Bias in the benches) |

## Characteristics

On the extracted netlist, five process corners; the oscillates and margin rows at -20, 27 and 85 C and 1.62 and
1.98 V, the start-up row at 27 C and 1.8 V, the phase-noise row at tt, 27 C, 1.8 V.

| row | limit | worst point | figure | all points |
|---|---|---|---|---|
| oscillates: amp_vpp | >= 0.3 V | ss, -20 C, 1.62 V | 0.481 V | 0.481 to 0.581 V, met at all 30 |
| negative_resistance_margin (stretch) | >= 5 x R1 | ss, -20 C, 1.62 V | 8.69 x (1,303 Ohm) | 8.69 to 9.38 x, met at all 30 |
| startup_time (stretch) | <= 5 ms | ss, 27 C, 1.8 V | 3.35 ms | 3.24 to 3.35 ms, met at all 5 corners |
| phase_noise_1khz (stretch) | <= -120 dBc/Hz | tt | -81.8 dBc/Hz, missed (Phase noise) | one point |

| figure | value |
|---|---|
| supply current (the amplifier with its bias branches) | 23.6 to 34.6 uA over the rows' points; 28.1 uA at tt, 27 C, 1.62 V |
| gm of the gm stage, less Rf's 0.5 uS | 525 to 574 uS |
| XOUT's DC level | 0.481 to 0.610 V |
| IBIAS | 0.43 uA at 27 C, PTAT, from the bandgap's IPTAT; 56 times it flows in the gm stage |
| \|Rneg\| / R1 at fs | 8.69 to 9.38 |
| swing at XOUT after 1,000 cycles from 0.3 Vpp | 0.481 to 0.581 Vpp; the start-up bench's settled swing 0.861 to 0.917 Vpp |
| drive level (power in R1) | 6.45 uW at tt, 27 C, 1.8 V on a 0.887 Vpp swing (the pn run), against the crystal's 100 uW |
| area | 79.5 x 251.3 um, 19,988 um2 |

## Circuit

| role | cell (designs/pierce.toml) | what |
|---|---|---|
| gm stage | pierce_gm (pair_nmos) | nfet_01v8 50/0.5 um, one row A B B A (4 units) with a dummy at each end; drains on XOUT, gates on XIN |
| input mirror | pierce_nref (pair_nmos) | nfet_01v8 2/12 um: side A (2 units) the diode on IBIAS, side B (2 units) the cascode bias's current |
| first stage | pierce_nout (pair_nmos) | the same units, 16 on IBIAS's gate into the source's diode: 1:8 |
| output source | pierce_source (mirror_pmos_cc) | pfet_01v8_lvt 4/2 um: branch A (2 units) the diode, branch B (14 units) the output: 1:7 |
| cascode | pierce_cascode (mirror_pmos_cc, sources a branch) | the same units, gates on pc; A's drain is the diode's gate pg, B's drain XOUT |
| cascode bias | pierce_cbias (mirror_pmos_cc) | one pfet_01v8_lvt 1/20 um unit, diode-connected on pc, fed by nref's side B |
| Rf | pierce_rf (res_string) | 7 segments of res_xhigh_po_1p41, 1.41 x 200 um, in series: 2.07 MOhm at tt, 27 C |

The bias scales in two stages, 1:8 in NMOS and 1:7 in PMOS, not in one 1:56 mirror. The cascode is the wide-swing
kind: pc sits one long diode's VSG under VDD, which leaves the source row 0.27 to 0.42 V of VSD (its saturation
voltage is 0.13 to 0.25 V) and the cascode saturated up to XOUT of about 0.9 V at 1.62 V. The NMOS units are 12 um
long because the first stage's drains sit about 0.5 V over the diode's; at 4 um the amplifier's current came out
4.7 % over 56 IPTAT, at 12 um 2.1 %.

Rf takes 7 long segments rather than a folded string of short ones: each segment is the kit's voltage-dependent
resistor, which the transient evaluates at every step. On the schematic, 70 segments of 20 um made the osc bench 3.7
times slower than 14 of 100 um (25 us of the oscillator in 21.6 s against 5.8 s, reltol 1e-4), and 7 of 200 um
took 2.51 s where 14 took 3.49 s (KLU, reltol 1e-3).

## Layout

`make views` draws every child as a subcell, placed by the floorplan in `pigment_ring/blocks/pierce.py` in three
shelves from the bottom: Rf in its own n-well ring (tied to VSS by its n+ tap, as the bandgap's string) beside the
gm row in a p-tap ring; the NMOS mirror (nref under nout) in a second p-tap ring; the cascode's bias, the cascode
row and the source row in one n-well ring at the top. The gm units sit in one row, A B B A, with a dummy at each
end; every MOS child has a dummy at each row end. Each net has a metal4 trunk and a metal3 column from each pin,
as in the bandgap (doc/bandgap.md, Routing); VDD and VSS have 2 um trunks, and the ports are labelled on their
trunks. The outline is 79.5 x 251.3 um (19,988 um2 by signoff's count); Rf's 209 um sets its height, and the
space over the gm ring is empty. `make check-geometry` finds the children placed once and apart, the three shared
rings closed, and each child's dummies and centroids as alone.

The extraction's size sets the cost of every transient. Magic's extresist joins the devices' substrate terminals
along one axis of each substrate tile; a tile cut east-west gives a node a column and a dense mesh of substrate
resistors between them. The first dummy of gm, nref and Rf sits 0.1 um below its row (`drop = true` in
designs/pierce.toml, and the one-row string in its n-well), and each shared ring and Rf's ring leave their licons
out within 0.4 um of that dummy's middle on both upright sides (tap and li stay whole), so Magic cuts every tile
north-south. The extraction went from 2,070 wiring resistors (1,159 on VSS, 137 substrate nodes) to 989 (337 on
VSS). With Rf's 7 segments (from 14), 25 us of the oscillator on the extracted cell went from 7.22 s to 4.18 s with
KLU (its factorisation from 2.58 s to 0.99 s), two runs side by side on an idle machine; with the drops alone, on
14 segments, the circuit was the same (XOUT's swing at 20 to 25 us within 0.1 %).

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
slope within 1 % of PTAT on signoff's libs.tech/combined models only, which give res_xhigh_po no temperature
coefficient. On the kit's sky130.lib.spice the bandgap's IPTAT is lower when cold and higher when hot than this
source: on the extracted bandgap of 2e0c610 at tt, 1.8 V, 6.8 % below it at -20 C and 7.1 % above it at 85 C. The
Pierce's rows were not run on that bias.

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
| osc.py with osc.sp | the whole oscillator from its operating point, the motional current preset for 0.3 Vpp at XOUT, then for 1 mVpp; 1,000 cycles each (250 us at steps of at most 5 ns); the 1 mVpp run only where the 0.3 Vpp run grows | amp_vpp, the swing of V(XOUT) over the last 20 cycles of the 0.3 Vpp run, or 0 unless the motional swing over the last 20 cycles exceeds that over the first 20 in both runs; swing_vpp, grow_large, grow_small, small_run |
| osc.py with startup.sp, at the corner's own point (27 C, 1.8 V) | a 1 us VDD ramp from zero, the motional current preset for 10 uVpp; 6 ms at steps of at most 5 ns; then negr.sp at the same point | startup_ms, the start of the first cycle from which every cycle's swing stays at or above 90 % of steady_vpp (the mean over the last 20 cycles); a run whose last 0.6 ms strays more than 5 % from steady_vpp gives 6 ms and reached 0; growth_per_s, the envelope's growth from the last cycle under 1 % to the first over 20 % of steady_vpp, against growth_hand_per_s = (\|Rneg\| - R1) / (2 L1) |
| pn.py with pn_noise.sp and pn.sp, at tt | .noise at the operating point: the amplifier's noise current into XOUT held at AC ground at 1 kHz and 4 MHz, split into white and 1/f, and R1's density; then 2.5 ms of the oscillator preset at 0.89 Vpp (its settled swing at tt, 27 C, 1.8 V) with noise waveforms of those densities (a current into XOUT, a voltage in series with R1), sampled every 25 ns with signoff's seed and played by ngspice's filesource | pn_1khz_dbc, half the phase's density at 1 kHz from the rising zero crossings of V(XOUT) over the last 2 ms (Welch, 1 ms Hann segments); leeson_dbc = F k T / (2 Ps) with Ps the power in R1 and F = 1 + (white current noise) / (w^2 Cpin^2 4 k T R1); ps_uw, swing_vpp |

The preset: a current source across L1 in `crystal.sp` circulates the preset current through L1 at the operating
point (L1 is a short at DC) and stops at the first step, so the transient starts from the amplifier's operating
point with the motional current at its peak. A motional current of amplitude Im swings XOUT by Im / (w (Cpin / 2 +
C0)) peak to peak, 90.5 uA for 0.3 Vpp. The motional swing is read across R1.

osc.py runs osc.sp on the cell that signoff gives, and `pigment_ring/oscillator.py` takes the figures from its
waveforms. You run one point with `signoff sim signoff/pierce.toml osc --schematic --corner tt`.

## Start-up

| corner (27 C, 1.8 V) | startup_ms | steady_vpp | growth_per_s | (\|Rneg\| - R1) / (2 L1) | ratio |
|---|---|---|---|---|---|
| tt | 3.277 | 0.888 | 4,335 | 4,563 | 0.950 |
| ss | 3.349 | 0.901 | 4,310 | 4,547 | 0.948 |
| ff | 3.242 | 0.876 | 4,360 | 4,583 | 0.951 |
| sf | 3.325 | 0.861 | 4,333 | 4,549 | 0.953 |
| fs | 3.273 | 0.917 | 4,349 | 4,593 | 0.947 |

The envelope grows within 5.3 % of the rate that negr's |Rneg| gives at the same point (the second calculation
allows 10 %), from about 0.1 mVpp that the supply ramp leaves on the crystal to 90 % of the settled swing in about
3.3 ms. The same check on the schematic at tt, 27 C, 1.8 V (tests/test_pierce.py, 0.2 to 0.6 ms of the envelope)
passes. These runs used a 6 ms window; startup.sp now runs 5.25 ms, still past the row's 5 ms, which cuts each run
by an eighth: the last 0.525 ms lies within 5 % of the settled swing at every corner here.

## Phase noise

The specification asks for trnoise sources. ngspice sets a breakpoint at every trnoise sample, and after a
breakpoint it takes a first-order step, which damps the crystal: pn.sp with trnoise sources of zero amplitude, on
the schematic at tt, 27 C, 1.8 V, took the swing from its 0.55 Vpp preset down to 0.42 Vpp in 0.3 ms, where the
same deck with the plain crystal and no source grew it to 0.73 Vpp. The first pn run on the extracted cell, with
trnoise at 25 ns, gave -94.8 dBc/Hz against a Leeson floor of -116.9 dBc/Hz on a swing that fell to 0.24 Vpp (the
working tree of commit 4f65fd1). pn.py therefore writes the noise as waveforms, white samples and 1/f noise shaped in
frequency, sized to the same densities, which ngspice's filesource plays without breakpoints (25 us of a test deck
took 5,012 time points with and without it). tests/test_pierce.py compares R1's waveform, as filesource plays it,
with R1's density from .noise within 5 %, and the 1/f waveform's density within 15 %.

The run with the waveforms, on the extracted cell at tt, 27 C, 1.8 V (preset 0.85 Vpp), kept its swing (0.845 Vpp at
0.5 ms, 0.887 Vpp at the end) and gave -81.8 dBc/Hz at 1 kHz against a Leeson floor of -130.7 dBc/Hz (Ps 6.45 uW,
F 24.3 dB): the row is missed and the comparison is 49 dB apart, where the plan allows 6. The phase's density falls
steeply with the offset, -86.9 dBc/Hz at 2 kHz, -122.6 at 10 kHz, -146.4 at 100 kHz, and starting the record at 1.5
ms instead of 0.5 ms lowered the 2 kHz bin from -93.3 to -106.2 dBc/Hz (0.5 ms segments): at low offsets the
record holds the swing's own settling, which moves the frequency, more than noise. pn.sp now presets 0.89 Vpp, the
settled swing at tt; the .ci/run's figure is in the closing note of the issue. A longer record, or a settle
before it, costs about 5.5 minutes of one core for each 1 ms on the extracted cell.

The amplifier's noise current at XOUT is 10.3 pA/rtHz white at 4 MHz (1.07e-22 A^2/Hz, at tt, 27 C, 1.8 V on the
extracted cell), about 12 times 4 k T gm of the gm stage alone: the bias chain's noise, multiplied 56 times in
current, dominates it. The noise factor it gives is about 24 dB.

## Run times

On the extracted cell, one run at a time beside others on the 8-core machine (2026-12-26):

| bench | one run | budget (architecture section 9) |
|---|---|---|
| osc, one point (two 250 us runs) | 120 to 156 s, median 140 s (8 at once; 30 points, about 70 core-minutes) | 60 runs of 1,000 cycles, the start-up, pn and the fault within 40 core-minutes: over |
| osc with the gm fault, one point (the 0.3 Vpp run alone) | 73 s (one at a time) | as above |
| negr | under 1 s | as above |
| startup, 6 ms at 5 ns steps | about 33 minutes (5 at once beside the pn run) | 5 transients of about 10 ms within the same 40: over |
| pn, 2.5 ms | 13.7 minutes, 13.3 core-minutes, with its .noise | one run within the same 40: over |

The Pierce's benches cost about 70 (osc) + 35 (the fault) + 145 (start-up, 5.25 ms) + 14 (pn) core-minutes, some
six times the budget; `make signoff` runs the Pierce beside the niced bandgap so that the start-up runs set the
wall time.

The osc and startup decks solve with KLU, as pn does. On the extracted cell of the `.ci/run` of 71ac765 (2026-12-27,
the machine otherwise idle, one run at a time against the same deck without KLU) osc at ff, -20 C, 1.62 V took 132
against 197 s, and the first 0.4 ms of startup at tt 86 against 130 s. first_pp and last_pp of the osc run, and
V(XOUT)'s swing and mean over 0.35 to 0.4 ms of the startup run, read the same to 7 digits. That machine ran these
decks about 1.3 times slower than the runs above.

In the `.ci/run` of 7860a7f (2026-12-27, with KLU, beside the bandgap and the primitives) an osc point took 165 s
(median of 30), a startup run 27.0 to 27.8 minutes, pn 1,174 s and the fault 351 s, and the Pierce's rows read as
before KLU: oscillates 0.481 V, margin 8.686 x, start-up 3.301 ms, phase noise -85.38 dBc/Hz. Without KLU, in the
`.ci/run` of 71ac765 on the same machine, an osc point took 251 s and a startup run about 32 minutes.

## Figures on the schematic

Before the layout, `signoff run signoff/pierce.toml` on the tree of commit 5ca772d (2026-12-26, 8 cores) judged the
rows on the schematic: oscillates 0.494 V at ss, -20 C, 1.62 V (30 values from 0.494 to 0.598 V), the margin 8.90
x at sf, -20 C, 1.62 V; the fault pierce_gm_deleted was caught with amp_vpp 0 V at all 30 points. The system run
(`make pierce-system`, the bandgap's schematic feeding IBIAS, tt, 27 C, 1.8 V, the same tree) gave amp_vpp 0.5389 V
against 0.5391 V from the benches' PTAT source, -0.05 % (60.6 minutes wall, 45.3 core-minutes). It was not run on
the extracted bandgap.
