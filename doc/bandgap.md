# bandgap: design note and figures (schematic and layout)

The cascode-mirror current-mode bandgap of *A CMOS Bandgap Reference Voltage Generator for a CMOS Active Pixel
Sensor Imager* (Kim, Cho, Kim), section 2, Fig. 1 and equations (1) to (3), redrawn for sky130A's 1.8 V devices
(architecture sections 2 and 5). Module `pigment_ring/blocks/bandgap.py`, template
`pigment_ring/templates/bandgap.spice.j2`, parameters `designs/bandgap.toml`, sign-off `signoff/bandgap.toml`,
benches `benches/bandgap/`. This note covers the block on its schematic (the core, the start-up, the MIM
filter, the PTAT output IPTAT, the benches of every row and the noise study) and its layout (the floorplan with
its shared guard rings, the routing, DRC, LVS and extraction, the rows on the extracted netlist and the
compensation capacitor that the extraction asked for). The xschem symbol and the Verilog-A model are in
doc/views.md; not built yet, and listed in signoff/pending: the datasheet. On the extracted netlist every binding row is met at every point but noise,
which is out of reach (Noise, below); the stretch rows area, mismatch_sigma and psrr_1khz are missed.

## Circuit

Vref = k I R4 = (VBE1 / R1 + VT k ln(kN) / R2) R4, k = 2, N = 5 (equation 3).

| role | cell (designs/bandgap.toml) | what |
|---|---|---|
| Q1, Q2, Q3 | bandgap_pnp (pnp_array, n3 = 3) | kit PNP 3 x 3 tile: Q1 at the centre, five Q2 units and the three Q3 units (the PTAT loop's, emitter E3) round it, each group's centroid on Q1; one outer ring of 16 dummies |
| R1, R2, R3 = k R1, R4 = R4A + R4B, R5 | bandgap_res (res_string, rows = 3) | res_xhigh_po, w 1.41 um, l 3.75 um segments: 109, 24, 218, 32 + 36, 20, folded into 3 rows (outer rows 36 8 72 10 12 6, middle row 37 8 74 12 12 8), every resistor's centroid at the string's centre |
| MP1a, MP2a, MP3a | bandgap_mirror (mirror_pmos_cc) | pfet_01v8_lvt 6/12 um units 2 : 1 : 2, gates on VBIASU |
| MP1b, MP2b, MP3b | bandgap_cascode (mirror_pmos_cc, sources a branch) | the same units, gates on VBIASL |
| amplifier pair | bandgap_amp_pair (pair_nmos) | nfet_01v8 8/4 um, 2 units a side, Va and Vb straight on the gates (no level shifter, DR8) |
| amplifier load | bandgap_amp_load (mirror_pmos_cc) | pfet_01v8_lvt 1.35/20 um, 2 units a side, diode on the Vb side |
| amplifier tail | bandgap_amp_tail (pair_nmos) | an NMOS 1:1 mirror of 8/4 um units, side A the diode |
| tail bias | bandgap_amp_bias (mirror_pmos_cc) | one pfet_01v8_lvt 3/12 um unit on VBIASU into the tail diode |
| filter | bandgap_filter (mim_array) | 12 cap_mim_m3_1 units of 20 x 20 um (drawn 6 x 2 over the string), about 9.6 pF from VREF to VSS, across R4 (tau about 3.7 us), no dummy ring; 4,800 um2 of plate (Start-up) |
| compensation | bandgap_comp (mirror_pmos_cc) | 8 pfet_01v8_lvt units of 6/12 um, gate on VBIASU, drain, source and well on VDD: about 4.8 pF at the amplifier's output (sized by the loop bench, Stability) |
| release sensor | bandgap_su_sense (pair_nmos with its tail row) | nfet_01v8 4/2 um, 2 units a side: Vb on side A, Q2's emitter (ve2) on side B; 4 tail units on nbias, about 1 uA |
| sensor load | bandgap_su_load (mirror_pmos_cc) | pfet_01v8_lvt 1.35/20 um, 2 units on the start node (A) against 1 on the diode (B) |
| start pull-up | bandgap_su_pullup (mirror_pmos_cc) | one pfet_01v8 0.9/20 um unit from VBIASU to the start node, gate on VREF |
| start switch | bandgap_su_switch (pair_nmos) | nfet_01v8 1.5/20 um, 4 units from VBIASU to VSS, gates on the start node |
| PTAT loop amplifier | bandgap_ptat_pair (pair_nmos with its tail row) | nfet_01v8 4/4 um, 2 units a side: Va on side A, vy (the top of R5) on side B; 2 tail units on nbias, about 0.25 uA |
| PTAT loop load | bandgap_ptat_load (mirror_pmos_cc) | pfet_01v8_lvt 1.35/20 um, 2 units a side, diode on the vy side |
| PTAT output mirror | bandgap_ptat_out (mirror_pmos_cc) | pfet_01v8_lvt 1.5/12 um, 2 units a branch: Y into vy (R5 into Q3), O out of the port IPTAT |

VBIASL is the tap between R4A and R4B (k I R4B, about 0.40 V), so the cascode bias comes from the core and takes
no current of its own. Ports: VDD VSS VREF IPTAT VBIASU VBIASL (architecture section 5); IPTAT sources the PTAT
current into the user's load (a diode-connected NMOS in every bench).

### Start-up (paper, section 2 and Fig. 2; design review DR3, DR4; review 2 R4)

The paper's start-up pulls VBIASU to ground while the mirrors are off and lets go at a level set by a device
biased from VDD; review 2 (R4) showed that such a level spreads 2.5 : 1 over corners and VDD while the window in
which the amplifier sees more than 5 mV is 1.9 : 1. Here the release is sensed from the core: the voltage across
R2, Vb - V(Q2 emitter), which is 0 while the PNPs carry nothing (then Va = Vb for every current, the blind region
of DR3) and dVBE (51 to 72 mV) once they run. The sensor is an NMOS pair on Vb and ve2 whose tail row sits on
the amplifier's tail bias, so it carries current only while the core does; its load mirror gives the start node
twice the current of side B, so the node falls only once side A carries more than twice side B, that is once
Vb - ve2 exceeds n VT ln 2 (about 20 mV at -20 C, 28 mV at 85 C), well under the settled dVBE. While the node is
high the switch pulls VBIASU, the mirror gates, towards VSS. In the zero-current state the node is held high by
one long pfet_01v8 from VBIASU with its gate on VREF: VBIASU sits near VDD and VREF at 0 V then, so the pull-up
is fully on (and the current it draws from VBIASU helps the mirrors on); once the core runs its VSG is VBIASU -
VREF, about 0.2 V at tt, 1.8 V, and it is off. No precharge (R2).

Sizing history, schematic, startup_1us unless named, signoff's models, 2026-12-25 (runs in build/, not kept):

| attempt | what the runs showed |
|---|---|
| switch 4 x 1.5/2 um, sensor tail 0.125 uA, pull-up gate on VREF | VBIASU pulled so hard that the filter charged to 1.25 V; the loop and the sensor then fell into a 1 MHz relaxation (the sensor re-armed on each dip of Vb - ve2) at tt, 27 C, 1.8 V with 100 ns steps |
| switch 4 x 1.5/20 um | clean start at tt, 27 C, 1.8 V (25.4 us); at VDD 1.98 V the pull-up (gate on VREF) held the start node high against the sensor's 0.125 uA tail: final Vref 832 to 897 mV at tt and ss, 27 and 85 C |
| pull-up gate on pc (branch 3's cascode source), sensor tail 0.25 uA | starts everywhere, right final values at 1.98 V; but pc floats at 0.6 to 0.8 V in the zero-current state, so the pull-up is weak when cold: 11 of 45 points over 50 us, the worst sf, -20 C, 1.62 V not settled in 200 us (signoff run on the uncommitted working tree after b9df35d: settle_ramp_1us and settle_ramp_1ms failed) |
| the same with a pfet_01v8_lvt pull-up | cold start fast (ss, -20 C, 1.62 V: 45 us) but the start node held high at 85 C, 1.98 V at ff and fs (final 910 and 995 mV) |
| pull-up from VDD, gate on VREF, sensor tail 1 uA (4 units of 4/2 um) | settle rows met at all 45 points (worst 41.6 us for 1 us, 45.7 us for 1 ms; signoff run at e475af3); but the pull-up's 60 to 200 nA at 1.98 V (VSG 1.22 V) left the start node at 0.35 V at fs, 85 C, 1.98 V, so the switch leaked and line_regulation read 7.6 mV/V there, and one fresh .op of the temp bench (sf, 1.8 V, -15 C) landed at Vref 1.37 V |
| pull-up from VBIASU, gate on VREF, filter 25 units (20 pF) | both faults above gone at their points (line 0.63 mV/V at fs, 85 C; tc 19.9 ppm/C at sf, 1.8 V), but the 1 ms ramp's cold starts took 55.5 to 56.9 us at -20 C, 1.62 V (tt, ss, sf); a pull-up twice or four times as wide changed them by under 1 us |
| the same with 20 units (16 pF) | 43.8 to 47.1 us at -20 C, 1.62 V over the five corners (1 ms ramp) |
| the same with 16 units (13 pF), the design until the noise study | every point of both settle rows met (worst 29.57 and 39.22 us at sf, -20 C, 1.62 V; run at 6dd62d1) |
| 20 units again, taken by the noise study (attempt b), the design | every point in the run below (worst 34.41 and 46.74 us) |
| 12 units (9.6 pF), for settling margin where passives cross transistors, the design | see below |

The 20-unit filter missed settle_ramp_1ms_rc (60.47 us at sf_rc_high, -20 C, 1.62 V in the `.ci/run` of
d7e1672). The same run's extracted netlist at that point, with filter units taken out of it by hand (the old
start-up decks):

| filter units | settle_ramp_1ms (us) | settle_ramp_1us (us) |
|---|---|---|
| 20 | 60.47 | 42.37 |
| 14 | 44.32 | |
| 12 | 38.92 | 30.41 |
| 10 | 33.42 | |
| 8 | 27.91 | |
| 6 | 22.14 | |

Settling follows the filter's R4 C nearly in proportion, so the block takes 12 units: about 6 us under the 45 us
that the settle rows' margin asks there. The noise row, out of reach in any case (Noise), gives up the low-pass
from about 26 to 43 kHz.

### PTAT output IPTAT (design review DR11)

Every MOS branch of the core carries I or k I, and I = dVBE / R2 + VBE1 / R3 is not PTAT (DR11), so IPTAT comes
from a second, small loop: its amplifier (bandgap_ptat_pair on Va and vy, with bandgap_ptat_load, its tail row on
the main amplifier's tail bias nbias) drives the gates of bandgap_ptat_out, whose branch Y feeds the node vy at the
top of R5 and whose branch O sources the port IPTAT. R5 (20 segments of the same string) runs from vy to ve3, the
emitters of Q3: n3 = 3 units of the PNP tile in the places Q2 leaves ((-1, 0), (+1, -1), (0, +1), the triple
opposite Q2's, so Q3's centroid is Q1 too; pnp_array's optional third group, signed off alone as the cell
pnp_array_q3 of signoff/primitives.toml). The loop holds vy = Va, so

    I5 R5 = VBE1 - VBE3 = VT ln(k I1 n3 / I5),   I1 = VT ln(kN) / R2  (Q1 carries k I1, one unit; Q3 I5 in n3 units)

and with I5 = c I1: c (R5 / R2) ln(kN) = ln(k n3 / c), a constant of segment counts and unit counts, so I5 is
VT over a resistor of the string, as I1 is: c = 0.957 for R5 / R2 = 20 / 24, I5 about 0.43 uA at 27 C and 47 mV
across R5. The output mirror is 1:1, so IPTAT = I5. The loop's own start is the core's: with no current in
branch Y, vy sits below Va and the pair turns the output mirror on; its equilibrium is unique (I5 R5 + VBE3(I5)
rises with I5). An offset Vos of the loop's pair moves IPTAT by Vos / (I5 R5 + VT), about 1.4 % a mV.

Figures, signoff's libs.tech/combined models, VDD 1.8 V, 2026-12-25: iptat.sp in the run of every bench at
commit 4cc3f94 (Figures on the schematic, below); ptat_step.sp, whose transient now ends at 30 us, by
`signoff sim signoff/bandgap.toml ptat_step --schematic` on the tree after 68081fa (the same figures, to the
digits shown, as its 60 us form at 6b561d1):

| corner | IPTAT at 27 C (uA) | at -20 C | at 85 C | iptat_tc_ppm (ppm/C) | iptat_ptat_err_pct (%) | ptat_step_na (nA) | ptat_undershoot_pct (%) |
|---|---|---|---|---|---|---|---|
| tt | 0.4278 | 0.3616 | 0.5104 | 3313.9 | -0.54 | 19.80 | 12.3 |
| ss | 0.4277 | 0.3615 | 0.5104 | 3315.6 | -0.49 | 19.80 | 12.2 |
| ff | 0.4278 | 0.3616 | 0.5103 | 3309.6 | -0.66 | 19.80 | 12.4 |
| sf | 0.4279 | 0.3616 | 0.5107 | 3318.1 | -0.43 | 19.82 | 12.6 |
| fs | 0.4274 | 0.3613 | 0.5093 | 3298.9 | -0.93 | 19.78 | 12.0 |

An ideal PTAT current gives 3332 ppm/C (1e6 / 300.15 K) and 0 %. On signoff's model set res_xhigh_po has no
temperature coefficient (own:res-xhigh-po-tc), so these figures show the VT part only; on the kit's
sky130.lib.spice the string falls about 14 % from -20 to 85 C and IPTAT would rise that much more: not run. The
step bench (20 nA forced into vy at 10 us) shows the loop's stability: the output settles 12 to 13 % past its new
value once, then stays (a first-order answer gives 0). Hand check (tests/test_bandgap_iptat_psrr.py::
test_iptat_at_tt_27_c_against_its_hand_value): at tt, 27 C, 1.8 V, R2 measured on a replica of the string is
134.10 kOhm, so I1 = VT ln 10 / R2 = 0.4441 uA and c I1 = 0.4249 uA, against 0.4278 uA simulated (+0.7 %; the test
allows 5 %; the tree of 4cc3f94, 2026-12-25). IPTAT draws its own 0.43 uA and branch Y's 0.43 uA, and the loop's tail
about 0.25 uA, from VDD: the supply row's worst rose from 6.78 to 8.03 uA (ff, 85 C, 1.98 V).

## Sizing (design review DR1, review 2 N3)

`python -m pigment_ring size` (`make size`), pigment_ring/sizing.py. Run with `--dry-run` at commit 62a7868 on
2026-12-25 (what it printed, shortened):

- one segment 5.551 kOhm (tt, 27 C, sky130.lib.spice); R2 = VT ln(kN) / I1 = 132.3 kOhm for I1 = 0.45 uA, 23.84
  segments, rounded first to 24;
- zero-TC R1 from equation (3) on the `.dc temp` sweep of the core: 107.74 segments on sky130.lib.spice, 109.97 on
  combined; counts within 40 ppm/C on both sets: 108, 109, 110;
- box TC at tt, 1.8 V (ppm/C), hand (equation 3 on the sweep) / ideal-amplifier core / the block's schematic:

| R1 | sky130.lib.spice | combined |
|---|---|---|
| 107 | 16.45 / 16.46 / 19.69 | 41.21 / 41.64 / 45.41 |
| 108 | 12.82 / 12.81 / 11.61 | 29.61 / 29.99 / 33.47 |
| 109 | 21.22 / 21.20 / 19.19 | 19.82 / 20.15 / 23.32 |
| 110 | 31.84 / 31.83 / 28.99 | 12.87 / 12.66 / 14.92 |
| 111 | 44.67 / 44.65 / 40.72 | 20.50 / 20.21 / 18.53 |

- chosen R1 109 (the lowest worse block TC of the two sets), R3 218, R4 = 32 + 36 for 750 mV, VBIASL tap at 397 mV;
- Vref at tt, 27 C, 1.8 V: hand 759.80 mV (equation 3, these counts, VBE1 = 676.95 mV of the sweep); ngspice, the
  block's schematic: 763.00 mV on sky130.lib.spice, 762.94 mV on combined: hand - block = -0.42 % and -0.41 %;
- **refused**: the chosen counts' simulated TC at tt is 21.20 ppm/C (core, sky130.lib.spice) and 23.32 (block,
  combined), above the script's 20 ppm/C rule, so it writes nothing and exits 1. designs/bandgap.toml holds the
  ranked-first counts by hand, saying so.

Why no count meets 20 on both sets: the two model sets put the zero-TC R1 2.1 % apart (107.74 against 109.97
segments), and each set's TC grows by about 10 ppm/C a segment away from its own zero (table above), so the best
single count, even a fractional one, sits near 20 on both; this is the own:sizing-script row of signoff/pending.
The cause is the resistor: under combined, res_xhigh_po has no temperature coefficient (N3), so the PNPs' currents
there lack the resistor's TC, which moves VBE1(T).

Segment length. The first drawing used 7.5 um segments (R2 12). There one count of R1 moves the ratio by 1.8 %,
and the two whole counts nearest the zero-TC points gave (temp bench at 1 C steps, every corner at 1.8 V,
`benches/bandgap/r1_study.py` at commit 61309df's design with the segments set as named, 2026-12-25):

| l, R2, R1 | sky130.lib.spice tt / ss / ff / sf / fs (ppm/C) | combined tt / ss / ff / sf / fs (ppm/C) |
|---|---|---|
| 7.5 um, 12, 54 | 12.6 / 26.2 / 18.7 / 13.2 / 14.5 | 33.5 / 34.0 / 33.6 / 29.9 / 38.8 |
| 7.5 um, 12, 55 | 30.8 / 50.0 / 20.3 / 32.2 / 28.1 (make tc-kit-lib) | 15.0 and 20.9 worst (signoff run) |
| 7.5 um, 15, 68 | 13.7 / 21.7 / 23.1 / 12.4 / 17.8 | 38.5 / 39.0 / 38.8 / 34.8 / 43.9 |
| 3.75 um, 24, 108 | 11.7 / 24.6 / 20.3 / 12.1 / 15.8 | 33.5 / 34.1 / 33.7 / 30.0 / 38.8 |
| 3.75 um, 24, 109 | 19.2 / 35.3 / 12.1 / 20.1 / 17.6 | 23.3 / 23.8 / 23.6 / 20.3 / 28.3 |
| 3.75 um, 24, 110 | 29.0 / 47.8 / 18.9 / 30.3 / 26.6 | 15.0 / 15.4 / 15.2 / 13.5 / 19.5 |

R1 55 at 7.5 um missed tc_box at ss on the kit's library (50 ppm/C); R1 54 left 1.2 ppm/C on combined at fs.
Halving the segment (same total length and area of resistor body, twice the heads) puts R1 109 between the two
zero-TC points: 35.3 ppm/C worst on sky130.lib.spice, 28.3 on combined at 1.8 V.

## Figures on the schematic

`signoff sim signoff/bandgap.toml dc temp line headroom mismatch noise ac iptat ptat_step startup_1us startup_1ms
--schematic` at commit 4cc3f94, 2026-12-25 (run /tmp/sim_final, not kept): the block's schematic, signoff's
libs.tech/combined models, every corner and point each row names; the two settle rows again by
`signoff sim signoff/bandgap.toml startup_1us startup_1ms --schematic` at commit c6a1c16 (the start-up benches with
reltol 1e-4, What the simulator did on the way; run /tmp/sim_su2, 2026-12-25): 34.21 -> 34.41 us and 46.75 ->
46.74 us. `signoff run` judges the same items (layout = "", so each row's layout item fails and stands in
signoff/pending).

| row | figure | worst | where | limit | verdict |
|---|---|---|---|---|---|
| vref_typical | dc.vref_mv | 763.12 mV | tt, 27 C, 1.8 V (763.06 to 763.15 over VDD) | 720..780 mV | met on the schematic |
| tc_box | temp.tc_ppm | 29.27 ppm/C | fs, 1.62 V (20.23 at sf, 1.98 V, the least) | <= 40 | met on the schematic |
| dvbe_slope | temp.dvbe_slope_err_pct | 1.451 % | sf, 1.98 V | <= 5 % | met on the schematic |
| line_regulation | line.reg_mv_per_v | 0.639 mV/V | fs, 85 C (0.200 at fs, -20 C, the least) | <= 5 mV/V | met on the schematic |
| supply_current | dc.idd_ua | 8.03 uA | ff, 85 C, 1.98 V (IPTAT sunk into its bench load; 7.54 the least) | <= 10 uA | met on the schematic |
| noise | noise.vn_uvrms | 261.27 uVrms | sf, 85 C, 1.98 V (215.22 at tt, 27 C, 1.8 V; 187.29 the least) | <= 80 uVrms | missed at all 45 points |
| settle_ramp_1us | startup_1us.settle_us | 34.41 us | sf, -20 C, 1.62 V (all 45 points started, final 760.1 to 763.5 mV; 21.84 the least) | <= 50 us | met on the schematic (benches at c6a1c16) |
| settle_ramp_1ms | startup_1ms.settle_us | 46.74 us | sf, -20 C, 1.62 V (all 45 points started; 27.87 the least) | <= 50 us | met on the schematic (benches at c6a1c16) |
| psrr_1khz (stretch) | ac.psrr_1khz_db | 55.13 dB | sf, 85 C, 1.62 V (64.59 the most) | >= 50 dB | met on the schematic |
| lowest_supply (stretch) | line.vdd_min_v | 1.41 V | sf, -20 C (1.17 V at fs, 27 C, the least) | <= 1.5 V | met on the schematic |
| mismatch_sigma (stretch) | sigma / mean of dc.vref_mv | 1.314 % | tt, 40 samples | <= 1 % | missed |

Against the design of 6dd62d1 (before IPTAT and the study) only the supply current (6.78 uA, then at ff, 27 C,
1.62 V), the settle times (29.57 and 39.22 us: the filter is 25 % larger now) and the mismatch sigma (1.310 %)
moved; the PTAT loop sits outside the core's loop.

PSRR at 1 kHz against a second simulation (tests/test_bandgap_iptat_psrr.py::
test_psrr_at_1khz_against_a_transient_with_a_10_mv_ripple, benches/bandgap/psrr_tran.sp; tt, 27 C, 1.8 V, the
tree of 4cc3f94, 2026-12-25): a transient with a 10 mV, 1 kHz sine on VDD leaves a 6.658 uV ripple at Vref,
63.534 dB, against 63.537 dB from `.ac` (ac.sp) at the same point; the test allows 1 dB.

Start-up with the amplifier's offset forced (C2, DR3, R4): `PYTHONPATH=. python3 benches/bandgap/startup_offset.py 8`
at commit c6a1c16 (signoff's models, 2026-12-25): +5 mV and -5 mV in series with the pair's Vb input, startup_1ms
at every corner, -20 / 27 / 85 C and 1.62 / 1.8 / 1.98 V, 90 runs: all 90 started; the longest settle 46.85 us
(sf, -20 C, 1.62 V, -5 mV); final Vref 725.5 to 729.0 mV with +5 mV and 794.2 to 797.7 mV with -5 mV, the
offset times the gain k R4 (1/R2 + 1/R3) = 6.29 (31 mV) either way from 763 mV. 406 s wall, 46.3 core-minutes.
(At 4cc3f94, before the start-up benches took reltol 1e-4, one run, fs, -20 C, 1.8 V, +5 mV, fell into the
simulator's kilovolt state: What the simulator did on the way.)
The same 90 runs on the design of 5e44dc9 (the 12-unit filter, R4 of 66 segments, the start-up deck's step grid;
2026-12-26, 4 at once beside other runs, 824 s wall, 52.3 core-minutes): all 90 started; the longest settle 27.35
us (sf, -20 C, 1.62 V, -5 mV), 26.59 us the longest with +5 mV, so every run is under the 45 us of the settle
margin; final Vref 704.2 to 707.5 mV with +5 mV and 770.9 to 774.3 mV with -5 mV (6.11 times 5 mV either way).

The `signoff run signoff/bandgap.toml` inside `.ci/run` on a clean clone at commit ce68e9e (2026-12-25, the
design of 6dd62d1) gave these same figures (SIGNOFF OPEN) and caught both schematic faults: r2_scaled_1p3 by
tc_box (every point printed the failing 1e6 ppm/C: with R2 at 32 segments Vref leaves 675..825 mV somewhere in
the sweep), startup_deleted by settle_ramp_1ms (all 45 points 200 us). Run by hand, the block without its switch
stays at 0.02 mV after the 1 ms ramp at tt, 27 C, 1.8 V.

The same temp bench on the kit's sky130.lib.spice, which gives res_xhigh_po its temperature coefficient (stand-in
of the tool: row own:res-xhigh-po-tc; `make tc-kit-lib` in `.ci/run` on a clean clone at commit ce68e9e,
2026-12-25, this design), tc_ppm in ppm/C:

| corner | 1.62 V | 1.8 V | 1.98 V |
|---|---|---|---|
| tt | 18.49 | 18.79 | 18.84 |
| ss | 33.90 | 34.78 | 34.89 |
| ff | 12.64 | 12.07 | 11.70 |
| sf | 18.99 | 19.80 | 19.87 |
| fs | 16.96 | 17.29 | 17.40 |

Worst 34.89 ppm/C at ss, 1.98 V: met (40). dvbe_slope_err_pct 1.39 to 1.53 %. (At af9b29b, the core before the
start-up, the worst was 35.39 ppm/C at the same point.)

### What the simulator did on the way

- The core without its start-up has a second, zero-current state; before the start-up existed, a `.dc` sweep of
  the line bench fell into it at single points (sf, 85 C: 1.53 V in 10 mV steps, 1.76 V in 20 mV steps), and the
  operating check turned each into the failing value. The line bench keeps 10 mV steps.
- With the start-up in the block, fresh operating points without `.nodeset` found false solutions: the node vb
  at -3.6 kV (fs, 27 C, 1.8 V), at 3.09 V above VDD in a 1 ms ramp (ff, -20 C, 1.98 V), va at -1.6 MV (fs,
  -20 C, 1.98 V). `.options rshunt=1e12` (1 TOhm from every node to ground, 0.76 pA at Vref) removed those seen;
  1e14 was too weak for the last. Even so, fresh .op runs at a few points (temp at ss, 1.8 V; line at ff, -20 and
  85 C) left the working point, so the operating-point benches keep a `.nodeset` with the start node released;
  the start-up benches, which start from 0 V with `uic`, are the proof that the block starts.
- The start-up benches integrate with `method=gear`. With ngspice's default trapezoidal rule and signoff's
  settings (ngbehavior=hsa), the 1 ms ramp at sf, 27 C, 1.98 V (the design with the PTAT loop, before 6b561d1)
  jumped at 1.01 ms to a state with va at -16 kV and then -1.1 MV, VBIASU at -0.64 V and Vref at 1.72 V, and ss,
  -20 C, 1.62 V ended at -6.9e7 mV: the kit's res_xhigh_po body has a resistance factor 1.1228 - 0.1228
  sqrt(1 + (1.304 |V| Efac)^2), which passes zero near 26 V across one 3.75 um segment, so once a node is thrown
  far the string offers a negative resistance that holds it there. The same deck with gear, with reltol 1e-4, or
  with 500 ns steps settled in 28.9, 28.9 and 29.1 us, and without signoff's settings in 30.1 us. With gear
  alone, one of the 90 offset runs at 4cc3f94 (fs, -20 C, 1.8 V, +5 mV) threw vb to -3.57 kV and ended at
  1.596 V; with reltol 1e-4, or with 1 us steps, it started in 38.4 and 39.0 us (final 728.6 mV). Both start-up
  benches now run with gear and reltol 1e-4.
- The temp bench solves one `.op` a temperature rather than a `.dc temp` sweep: the sweep followed its last
  solution across a jump (fs, 1.98 V, 25 C).
- signoff notes that resistors and capacitors were typical in every run (no corner sets res or cap).

## Noise (row noise; design review N5, R1, R3, C3)

The bench (`benches/bandgap/noise.sp`): `.noise v(vref) vdd dec 10 10 100k` (dec 20 before commit a3344e7), onoise_total of the integrated plot
in uVrms (architecture section 1). The kit's res_xhigh_po body is a B-source that ngspice leaves silent (R1), so
the bench adds each resistor's thermal noise: for R1, R2, R3, R4A, R4B and R5 a noise resistor Rn_k = R0^2 / Rk
from a node n_k to ground and a current source of gain 1 / R0 (R0 = 1 MOhm) on V(n_k) across the resistor's nets
(hierarchical names such as xdut.va), which gives sqrt(4kT / Rk); Rk comes from a replica of the block's string in
the same run (0.1 V across each resistor), at the point's corner and temperature, and `alter` sets Rn_k. (ngspice
does not alter a VCCS's gain, so the scaling sits in Rn_k.)

Second calculations (tests/test_bandgap_noise.py, signoff's models, tt, 27 C): one 3.75 um segment with its
generator gives sqrt(4kTR) within 2 % at 1 kHz, and without it under half of that (the heads only); the block's R4
(R4A + R4B) with its filter, integrated from 1 Hz to 1 GHz, gives sqrt(kT/C) within 5 % with C measured on a copy
of the filter; one PNP unit fed 1 uA at its emitter gives at 100 Hz the 1/f density VT / (beta + 1) x i_n / IB,
i_n = sqrt(kf IB^af / f) (kf, af, IB as ngspice reads them), within 10 %.

The budget by device (`benches/bandgap/noise_budget.py`: the bench with ngspice's per-device summary on, devices
summed in power by child, the sum checked against onoise_total within 1 %), the design before the study (commit
6b561d1, filter 16 units), 2026-12-25, uVrms:

| group | tt, 27 C, 1.8 V | ss, -20 C, 1.8 V | sf, 85 C, 1.98 V |
|---|---|---|---|
| amp_pair (the amplifier's input pair) | 161.0 | 143.7 | 185.9 |
| mirror (MP1a, MP2a, MP3a) | 83.4 | 81.8 | 89.8 |
| Q1 | 77.8 | 73.3 | 112.2 |
| Q2 (five units) | 76.8 | 73.9 | 105.4 |
| R2 thermal (bench generator) | 56.4 | 51.6 | 61.7 |
| amp_load | 50.7 | 43.9 | 65.2 |
| R3 thermal | 26.9 | 24.6 | 29.4 |
| R4A, R4B thermal; the kit's resistor heads; amp_tail | 10.9, 11.6; 10.1; 8.6 | 10.0, 10.6; 9.2; 6.7 | 11.9, 12.6; 10.7; 10.2 |
| total (vn_uvrms) | 227.6 | 209.2 | 275.3 |

The start-up devices, the cascodes and the PTAT loop add under 1 uVrms each. By generator at tt, 27 C: the pair's
channel thermal noise 119.5 uVrms and its 1/f 108.0, the PNPs' 1/f 104.0 (Q1 and Q2 together), the mirror's
thermal 79.0 and 1/f 26.6, the load's thermal 49.7. The density is 14.6 uV/rtHz at 10 Hz, 1.90 at 1 kHz, 0.98 at
10 kHz and 0.27 at 100 kHz: much of the total is white noise of the amplifier and the mirrors (at 0.25 uA a side
the pair's gm is about 7 uS, and the input noise reaches Vref with the loop's gain of about 6.3) filtered only by
R4 C near 30 kHz. So the row is out of reach at every corner, not only at ss, -20 C as review 2 (R3) found with an
ideal amplifier: the worst point of the bench is sf, 85 C, 1.98 V, where the PNPs' flicker has grown too.

The three attempts (noise_budget.py on the tree of commit 6b561d1 with the `--set` named; the other rows by
`signoff sim signoff/bandgap.toml dc temp line startup_1ms --schematic` on a copy of the project holding the same
settings, 2026-12-25), vn_uvrms in uVrms:

| attempt | setting | tt, 27 C | ss, -20 C | sf, 85 C, 1.98 V | cost; other rows |
|---|---|---|---|---|---|
| none | the design of 6b561d1 | 227.6 | 209.2 | 275.3 | supply 8.03 uA, settle 1 ms 38.3 us |
| (a) current split | amplifier tail 0.5 -> 1 uA (bandgap_amp_bias w 3 -> 6 um) | 209.5 | 194.6 | not run | +0.5 uA in the tail, and the release sensor's and the PTAT loop's tails (both on nbias) double too, to about 9.8 uA at ff, 85 C, 1.98 V by count; with the sensor's tail held at 1 uA (its L 2 -> 4 um, or 2 tail units in place of 4) the dc bench's .op at tt and sf, -20 C, 1.62 V landed at Vref 1.10 V with VBIASU at 0.07 V and the start node high, and the 1 ms ramp at tt, -20 C ended at 772 and 872 mV: rejected |
| (b) largest C | filter 16 -> 20 units, 13 -> 16 pF (bandgap_filter nx 4 -> 5) | 215.2 | 198.3 | 261.3 | +1,600 um2 of MIM plate (8,000 in all); settle_ramp_1ms worst 38.3 -> 46.8 us (sf, -20 C, 1.62 V); dc, temp and line unchanged: kept |
| (c1) sizing: pair area | amplifier pair L 4 -> 8 um (bandgap_amp_pair l) | 218.5 | 200.1 | 267.6 | binding rows met; lowest_supply 1.41 -> 1.51 V (stretch, missed); tail margin at fs, 85 C, 1.62 V 24 -> 8 mV (headroom bench, with b): rejected |
| (c2) sizing: mirror density | mirror and cascode rows 6/12 -> 3/20 um (W/L 0.5 -> 0.15, strong inversion) | 187.9 | 173.2 | not run | rows not run alone; with b, c1, the tail bias at 3/20 um and the sensor's L at 4 um (176.7 and 160.5 uVrms at tt and ss, -20 C): supply 15.0 uA, tc_box 584 ppm/C, line 149 mV/V, 1 us ramps not started at -20 C: rejected |
| (b) and (c1) | both | 205.5 | 188.7 | 252.8 | as c1 |

The kept design's budget (`noise_budget.py --set bandgap_filter.nx=5 --point ...` on the tree of 6b561d1, which
with that setting is the design of 4cc3f94; 2026-12-25), the largest groups, uVrms: tt, 27 C, 1.8 V: amp_pair
152.0, mirror 76.9, Q1 76.4, Q2 75.2, R2 thermal 51.6, amp_load 46.6 (total 215.2); ss, -20 C, 1.8 V: amp_pair
136.1, mirror 75.6, Q2 72.4, Q1 72.0 (total 198.3); sf, 85 C, 1.98 V, the worst point: amp_pair 174.8, Q1 110.4,
Q2 103.4, mirror 82.8, amp_load 59.8, R2 thermal 56.5 (total 261.3).

Twice the pair's area took 7 % off its part (161 -> 147 uVrms at tt), since half of it is white; 25 % more C took
5 % off the total. The design keeps (b), the lowest-noise design that meets every other binding row with the
headroom of the design note: 215.2 uVrms at tt, 27 C. The row stays in signoff/pending with its best figure, the
whole sweep's worst in the figures below; the limit stays 80 uVrms. What would move it: more current in the
amplifier (its thermal part falls as 1/sqrt(I)) once the start-up's release no longer depends on the tail bias,
and a lower gm in the mirrors at the same VSG (source degeneration); neither was tried here.

## Headroom (DR8, review 2 N1 and R5)

The stack without the paper's level shifter: the amplifier's output (VBIASU) must sit at VDD - VSG(MP1a), above
its lowest level VBE1 - VGS(pair) + VDS,sat(pair): VBE1 - VGS(pair) + VDS,sat(pair) + VSG(MP1a) <= VDD, with
the simulated VSG of the lvt mirror (N1: never an assumed 0.75 V). The mirror row and the cascode share what is
left: VDD = VDS(MP1a) + VDS(MP1b) + VBE1 in branch a, VDS(MP3b) = V(pc) - Vref in branch 3. `benches/bandgap/
headroom.sp` by `signoff sim signoff/bandgap.toml headroom --schematic` at commit af9b29b (the core before the
start-up, whose devices sit outside this stack), 2026-12-25, one `.op` a point, in mV:

| corner, temperature, VDD | VSG mirror | VBE1 | VGS pair | amp margin | VDS MP1a | MP1a margin | VDS MP3b | MP3b margin | VDS tail | tail vdsat | tail margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, -20 C, 1.5 V | 835 | 762 | 576 | 439 | 226 | 3 | 511 | 297 | 185 | 45 | 140 |
| ss, -20 C, 1.5 V | 920 | 762 | 591 | 368 | 164 | -56 | 573 | 370 | 171 | 45 | 125 |
| sf, -20 C, 1.5 V | 987 | 759 | 561 | 272 | 125 | -101 | 614 | 418 | 199 | 47 | 152 |
| fs, -20 C, 1.5 V | 713 | 762 | 598 | 582 | 328 | 81 | 409 | 171 | 165 | 45 | 120 |
| tt, -20 C, 1.62 V | 830 | 762 | 575 | 564 | 329 | 109 | 529 | 317 | 187 | 44 | 142 |
| ss, -20 C, 1.62 V | 903 | 762 | 587 | 502 | 265 | 57 | 592 | 390 | 175 | 44 | 130 |
| sf, -20 C, 1.62 V | 952 | 759 | 553 | 421 | 225 | 24 | 634 | 439 | 207 | 44 | 162 |
| fs, -20 C, 1.62 V | 712 | 762 | 597 | 703 | 432 | 186 | 425 | 190 | 165 | 45 | 121 |
| tt, 85 C, 1.62 V | 697 | 568 | 461 | 761 | 439 | 154 | 421 | 144 | 107 | 62 | 45 |
| ss, 85 C, 1.62 V | 769 | 568 | 472 | 700 | 376 | 104 | 483 | 217 | 96 | 62 | 34 |
| ff, 85 C, 1.62 V | 626 | 568 | 449 | 819 | 501 | 202 | 360 | 70 | 119 | 62 | 56 |
| sf, 85 C, 1.62 V | 816 | 566 | 439 | 622 | 337 | 73 | 524 | 266 | 127 | 62 | 65 |
| fs, 85 C, 1.62 V | 579 | 569 | 482 | 899 | 543 | 231 | 320 | 16 | 87 | 62 | 24 |

amp margin = VDS(pair) - vdsat(pair): the inequality holds everywhere with 272 mV or more, even at 1.5 V. The
margins of MP1a and MP3b are VDS - |vdsat| of one unit (BSIM4's vdsat), of the tail VDS - vdsat of one tail unit.

- Within the specification's 1.62 V every device is saturated: the least margins are MP3b +16 mV (fs, 85 C) and
  MP1a +24 mV (sf, -20 C). VBIASL sets the split: at the first tap (331 mV, R4A 38, R4B 30) MP3b was 40 mV into
  triode at fs, 85 C; at 400 mV (R4A 32, R4B 36) both ends keep a little room. These margins are thin; a wider
  mirror unit (lower VSG) would widen both.
- At 1.5 V MP1a leaves saturation at ss and sf, -20 C (-56 and -101 mV); the line bench still finds Vref within
  1 % of its 1.8 V value down to 1.36 V (ss) and 1.41 V (sf) at -20 C, since the three mirror units leave
  saturation alike and keep their ratio for a while.
- The tail (R5): its VDS at 85 C is least at fs, 87 mV against its simulated vdsat of 62 mV (24 mV margin); ss 96,
  tt 107, ff 119, sf 127 mV. The pair is W/L 4 a unit (8/4 um, 64 um2 a side), the wide option of R5.

## Mismatch (DR9)

`signoff sim signoff/bandgap.toml mismatch --schematic --corner tt --samples 40` at commit af9b29b (the core
before the start-up), 2026-12-25
(signoff's fixed seed), table by `python3 benches/bandgap/mismatch_table.py build/mismatch/spec/mismatch`
(benches/bandgap/mismatch.sp: the amplifier's offset as the loop holds it, times the gain k R4 (1/R2 + 1/R3) =
6.29; branch 3's current against k times branch b's; the rest by difference). Mean Vref 761.01 mV.

| source | sigma, % of Vref | budget (architecture section 2), % | |
|---|---|---|---|
| amplifier offset (sigma 754 uV, times 6.29) | 0.627 | 0.56 (0.65 mV) | over |
| branch-3 / branch-b mirror ratio | 0.709 | 0.40 | over |
| the rest: resistor ratios and PNPs | 0.601 | 0.30 | over |
| Vref, all | 1.366 | 0.90 | over; the stretch row mismatch_sigma (1 %) is missed |

The root-sum-square of the three parts is 1.121 %, under the total's 1.366 %: the parts are not independent (the
rest is taken by difference). Every part is over its budget. The offset's gain of 6.29 was checked against a
second simulation (1 mV forced in series with the pair's Vb input moves Vref by -gain x 1 mV within 15 %:
tests/test_bandgap_block.py, at these counts). The lvt mirror cell alone has a ratio sigma of 0.527 % (doc/mirror_pmos_cc.md), so
the mirror part, through MP3 and MP2 of 6/12 um, is what that unit gives; larger mirror units and a larger pair
(area) are the levers, weighed against the area row in the layout issue.

### Monte Carlo on the extracted block (make mc)

`make mc` runs `signoff sim signoff/bandgap.toml dc --corner tt --samples 500 --at temp=27 --at vdd=1.8` (the
extracted netlist, signoff's fixed seed 0) and `python -m pigment_ring mc`, which prints the mean, sigma and
sigma/mean of Vref and the share of samples inside 720..780 mV. Vref sat at 764 mV, 14 mV above the window's
centre, so R4A went from 32 to 30 segments (R4 from 68 to 66; R4A keeps an even count, since the folded string
allows one odd count, R1's). Both runs at -j 3 on the 8-core machine, 2026-12-26:

| design | nominal Vref (mV) | mean (mV) | sigma (mV) | sigma / mean | inside 720..780 mV | lowest, highest (mV) | run |
|---|---|---|---|---|---|---|---|
| R4 68 (tree of df60e54) | 764.14 | 764.715 | 10.313 | 1.349 % | 461 of 500 (92.2 %) | 733.05, 799.25 | 758 s wall, 28.5 core-minutes |
| R4 66, the design (tree of ac8d228) | 741.77 | 741.561 | 10.127 | 1.366 % | 490 of 500 (98.0 %) | 692.53, 789.94 | 659 s wall, 30.1 core-minutes |

The 500 samples put sigma / mean at 1.35 to 1.37 %, above the 40-sample estimate of the stretch row
mismatch_sigma (1.274 %) and within its standard error.

The same split on the extracted netlist: mismatch.sp reads the cascode units' drain currents by their schematic
names, which the extracted netlist does not keep (signoff renumbers its devices), so the command bench
`benches/bandgap/mismatch_split.py` flattens the block as signoff hands it over and puts a 0 V source in series
with the cascode drains on VREF (branch 3) and on vb (branch b); on the schematic at tt, 27 C, 1.8 V it gives
mismatch.sp's figures (tests/test_bandgap_mismatch_split.py). `signoff sim signoff/bandgap.toml mismatch_split
--corner tt --samples 40` at commit 15cb5e6 (2026-12-26, 104 s wall at -j 4, 4.1 core-minutes), table by
`python3 benches/bandgap/mismatch_table.py build/signoff/bandgap/spec/mismatch_split`; its samples are the draws
of the mismatch_sigma row (the same seed and netlist: 1.629 % there too). Mean Vref 743.14 mV.

| source | sigma, % of Vref: extracted, R4 66 | schematic, af9b29b (above) | budget, % |
|---|---|---|---|
| amplifier offset (sigma 883 uV, times 6.11) | 0.724 | 0.627 | 0.56 |
| branch-3 / branch-b mirror ratio | 0.847 | 0.709 | 0.40 |
| the rest: resistor ratios and PNPs | 0.579 | 0.601 | 0.30 |
| Vref, all | 1.629 | 1.366 | 0.90 |

The root-sum-square of the three parts is 1.256 %. The two columns are different 40-sample draws of different
designs; the extracted offset and mirror parts lie 15 and 19 % above the schematic's, one to two standard errors
of a 40-sample sigma (about 11 %). On both, the mirror and the offset are the largest parts.

## Layout

`make views` draws the block with Magic (`pigment_ring/blocks/bandgap.py`, `tcl()`): every child is drawn by its
own primitive into its own cell first, then the block places each one as a subcell (unrotated; `getcell` with the
child's origin at the floorplan's point, and the script stops if Magic's box of the placed child leaves the
floorplan's box), routes the nets, labels the ports on metal4 and writes build/gds/bandgap.gds,
build/mag/bandgap.mag and build/lef/bandgap.lef (`lef write -hide`; `make lef-view` copies it to
views/bandgap.lef, which signoff's rebuilt check compares). The kit's generators name a cell by its parameters, so
each child's generator cells are renamed CELL__NAME and saved in build/mag/CELL.cells/, from where the block
reads them. `make picture` (CELL=bandgap) draws build/pictures/bandgap.png from the GDS with the kit's
sky130A.lyp.

### Floorplan

Shelves from the bottom, each a row of stacks or shared-ring groups centred on the block's centre line, 2 um
apart (n-well to n-well 1.27 um), the filter MIM on metal3/metal4 over the resistor string (FLOORPLAN and OVER in
the module). The MOS children have no rings of their own: each sits in one shared ring, 0.5 um from its
neighbours inside it.

| shelf | children (left to right; a stack bottom to top) | height |
|---|---|---|
| 0 | the resistor string, folded into 3 rows, in an n-well on VSS with its n+ tap ring, with the filter MIM (6 x 2 units of 20 x 20 um, 131.2 x 42.0 um) over its middle | 60.9 um |
| 1 | ring_amp (amp_tail, amp_pair, ptat_pair), the PNP field in its own ring on the centre line, ring_start (su_switch, su_sense above it) | 34.5 um |
| 2 | ring_mirror (mirror, cascode, then comp, su_pullup and amp_bias stacked) | 24.3 um |
| 3 | ring_loads (amp_load under ptat_load, su_load under ptat_out) | 19.9 um |

Area by box in um2, from `Bandgap.plan()` at commit 5de12c1 (a ring's box is its outer edge):

| group | boxes | area |
|---|---|---|
| resistor string | res 299.9 x 60.9 | 18,256 |
| ring_mirror | 239.4 x 24.3 (mirror and cascode 92.0 x 23.0 each, comp 53.2 x 8.4, su_pullup 22.4 x 3.3, amp_bias 14.4 x 5.4) | 5,809 |
| ring_loads | 234.9 x 19.9 (amp_load and ptat_load 127.1 x 9.1 each, su_load 106.1 x 3.8, ptat_out 79.1 x 3.9) | 4,673 |
| ring_amp | 93.3 x 29.8 (amp_tail and amp_pair 30.4 x 28.7, ptat_pair 30.4 x 21.9) | 2,785 |
| ring_start | 85.8 x 16.9 (su_switch 84.6 x 3.8, su_sense 18.4 x 11.5) | 1,453 |
| PNP field | pnp 34.5 x 34.5 | 1,189 |
| sum | (the filter, 9,181 um2 of plate, lies over the string and adds none) | 34,165 |
| the block | 299.9 x 145.5 um (signoff's bandgap.area_um2) | 43,634 |

The stretch row area (30,000 um2) is missed: 43,634 um2. The children's own boxes take 30,250 um2, 18,256 of it
the string, so no packing of these children meets it. The plan's budget (architecture section 2: string about
6,000, total 20,000) assumed a string a third of this one. The string is 441 segments of 1.41 x 3.75 um, and each
segment's two contact heads (2.08 um of poly each) and the metal2 tracks above and below each row take more room
than its body. Longer segments (fewer of them, R2 still 12 or more) would shrink it, at the price of a new sizing
run of the whole block. The block's width is the string's, so the shared rings, which hold the same devices in
less room, leave the area where it was (43,637 um2 before).

### Shared rings

Each shared ring is a closed tap ring of the ring primitives' shapes (tap, licon, li, mcon and metal1 all round)
on a centre line 0.35 um outside its children's boxes. The n-well rings also paint one n-well over their whole
box, which joins the children's wells. Each ring's bottom metal1 side is a pin of VDD (n-well rings) or VSS
(p-tap rings), routed like any other pin.

| ring | kind | children | centre line | furthest reach from its tap |
|---|---|---|---|---|
| ring_amp | p+ tap, VSS | amp_tail, amp_pair, ptat_pair | 92.9 x 29.4 um | 14.62 um (the middles of amp_tail and amp_pair) |
| ring_start | p+ tap, VSS | su_switch, su_sense | 85.4 x 16.5 um | 8.18 um |
| ring_mirror | n+ tap in n-well, VDD | mirror, cascode, comp, su_pullup, amp_bias | 238.9 x 23.7 um | 11.78 um |
| ring_loads | n+ tap in n-well, VDD | amp_load, ptat_load, su_load, ptat_out | 234.4 x 19.4 um | 9.35 um |

`check_floorplan` refuses:
- a child closer than 0.3 um to its ring's centre line, or across it;
- a child whose box reaches 15 um or more from its ring's tap at its furthest point (latch-up);
- two children of one ring closer than 0.5 um, and a ring's box closer than 2 um to anything outside it;
- a MOS child drawn with its own ring inside a shared ring, or one drawn without outside any.

`make check-geometry` finds each shared ring's tap band closed, with every device of its children in its hole.

The children keep their dummies where they are matched and drop them where they are not (`dummies` in
designs/bandgap.toml):

| dummies | children |
|---|---|
| rows: a dummy at each row end and a dummy row above and below | mirror, cascode, amp_pair, amp_tail, amp_load, ptat_pair, ptat_load |
| ends: a dummy at each end of the row | su_sense, su_load, ptat_out |
| none | comp, amp_bias, su_pullup, su_switch |

The block holds 675 devices where it held 753.

The resistor string has no ring: its dummies sit on a metal1 frame on VSS, and the substrate under it is tied by
ring_amp and ring_start 2 um above it and by the PNP field's ring. Its bottom row lies about 58 um from the
nearest tap. That is no latch-up matter for poly resistors, but the substrate under the string is quieter with
a ring of its own. The ring costs about 8,200 wiring resistors in the extraction, because each segment's
substrate terminal lands on the ring's contact ladder: the shared-ring layout with the string in its own ring
extracted to 18,148 resistors, and without that ring to 9,923, the design otherwise the same
(`signoff run signoff/bandgap.toml --only drc,lvs,pex` on the working tree before commit 5de12c1, 2026-12-25,
with one p-tap ring round all five NMOS children at the time).

The string now sits in an n-well tied to VSS by its own n+ tap ring (`ring = "nwell"`), and its bottom-left dummy
is drawn 5 nm below its row. Magic's extresist models the substrate as tiles of a resistive sheet: each segment's
substrate terminal is a breakpoint at its body's centre in the tile under it, and a tile with device breakpoints
is cut along one axis, its breakpoints at one coordinate joined. On the bare p-substrate the string shared three
tiles with the tap rings above it (split at the PNP field's well corners), each cut east-west: one node a column,
151 nodes that each reached three segments' models. The n-well is one tile of its own; the lowered dummy, alone at
its height, makes Magic cut it north-south: one node a row and one for that dummy, 4 in all. The extraction went
from 10,295 wiring resistors to 8,774, the named nets' capacitance within 1%, the block from 43,083 to 43,136 um2.
The start-up bench at tt, 27 C, 1.8 V settled in 23.42 us where it settled in 23.43 us and took about 21
core-seconds where it took about 28 (one run at a time on an idle machine): KLU's fill-in fell from 109,970
non-zeroes to 46,891 (43,222 with the 151 nodes joined into one by hand).

### Routing

`pigment_ring/blocks/layout.py`: each pin of a net gets a metal3 column from a via stack on the pin (via1 and via2
on a ring's metal1; via2 on a child's metal2 bus, its metal2 pad kept to the bus's own width) up or down to the
net's metal4 trunk (via3). Columns and trunks keep 0.3 um (plus 0.05) from other nets' metal, from the
children's own metal3 (their straps, read from their Tcl bodies) and from the MIM's field grown by 1.2 um (capm to
unrelated metal3 1.34 um); a trunk takes the free track (0.9 um pitch) nearest its pins' middle. So the children
keep li to metal2 and the block's wiring adds metal3 and metal4 only: under the MIM there is the string's own
metal2 only. The filter's top plate leaves its rail on metal4 at the field's right edge, its bottom plate on a
metal3 stub at the left edge; VDD and VSS have 2 um trunks (straps). Va and Vb are routed first, on adjacent
tracks; their routes are not mirror images (their pins are not: Va reaches Q1, R1, the cascode's A drain and both
pairs' A gates, Vb R2, R3, the cascode's B drain, the amplifier's B gate and the sensor), so the wiring of the two
is compared by extraction below instead.

### Sign-off of the layout

`signoff run signoff/bandgap.toml -v` on a clean clone of commit 5de12c1 (2026-12-25): drc (Magic's full rules
and the KLayout deck) no violation; lvs 675 devices and 6 ports match; lef cover, pins and size pass; pex: 5,428
fF and 10,181 resistors of wiring. `make check-geometry` passes the block: its 17 children placed once and apart,
each with its dummies and centroids as alone, the 4 shared rings closed round their children, and no other
device inside a child's box. In the `.ci/run` of 43b6238 (2026-12-26): drc no violation; lvs 665 devices and 6
ports match (bandgap_res 453 and 13); lef size 296.24 by 145.61 um; pex 5,110 fF and 8,774 resistors of wiring.

Wiring resistors of the extracted netlist by net, before (the layout of commit 9a96888 with a ring round every
child, extracted by `signoff extract signoff/bandgap.toml bandgap` at a5324cb) and after (the run above):

| net | before | after | the string in its n-well (`.ci/run` of 43b6238) |
|---|---|---|---|
| VSS | 24,069 | 7,302 | 5,674 |
| VDD | 7,684 | 2,045 | 2,237 |
| every other net | 810 | 834 | 863 |
| all | 32,563 | 10,181 | 8,774 |

The wiring capacitors stay as they were (8,534 and 8,529), and so does the wiring capacitance (5,566 and 5,428
fF).

Wiring of the matched nets and of VREF, from signoff's extracted netlist of that run
(`python -m pigment_ring wiring build/signoff/bandgap/netlists/bandgap.spice va vb VREF VBIASU`; C to every
other net, R from the net's label to its furthest piece):

| net | wiring C | wiring R |
|---|---|---|
| va | 158.5 fF | 245.3 Ohm |
| vb | 205.0 fF | 249.4 Ohm |
| VREF | 905.4 fF | 133.5 Ohm |
| VBIASU (the mirror gates) | 200.5 fF | 381.4 Ohm |

### Figures on the extracted netlist

The `.ci/run` on a clean clone of commit 43b6238 (2026-12-26: the 12-unit filter, R4 of 66 segments, the string
in its n-well, the start-up benches' step grid): signoff's extraction of the layout with parasitics rc, signoff's
libs.tech/combined models, every corner and point each row names. The tt column is at 27 C and 1.8 V (tc_box and
dvbe_slope: tt, 1.8 V; line_regulation and lowest_supply: tt, 27 C; psrr_1khz and the loop rows: tt, 27 C, 1.62
V). The before column is the worst of the `.ci/run` of d7e1672 (the 20-unit filter, R4 of 68 segments), which
gave the same figures as that of 9f85177.

| row | figure | tt | worst | where | before | limit | status |
|---|---|---|---|---|---|---|---|
| vref_typical | dc.vref_mv | 741.75 mV | 741.70 (741.79 the most) | tt, 27 C, 1.62 V | 764.17 | 720..780 mV | met |
| tc_box | temp.tc_ppm | 28.73 ppm/C | 34.36 (25.13 the least) | fs, 1.62 V | 34.86 | <= 40 | met |
| dvbe_slope | temp.dvbe_slope_err_pct | 1.443 % | 1.455 % | sf, 1.62 V | 1.454 | <= 5 % | met |
| line_regulation | line.reg_mv_per_v | 0.265 mV/V | 0.656 mV/V (0.207 the least) | fs, 85 C | 0.671 | <= 5 mV/V | met |
| supply_current | dc.idd_ua | 7.756 uA | 7.969 uA (7.489 the least) | ff, 85 C, 1.98 V | 7.967 | <= 10 uA | met |
| noise | noise.vn_uvrms | 229.67 uVrms | 275.22 (200.50 the least) | sf, 85 C, 1.98 V | 253.48 | <= 80 uVrms | missed at all 45 points (out of reach) |
| settle_ramp_1us | startup_1us.settle_us | 17.34 us | 25.06 us (3.98 the least) | sf, -20 C, 1.62 V | 35.71 | <= 50 us | met, all 45 points started |
| settle_ramp_1ms | startup_1ms.settle_us | 23.42 us | 30.53 us (12.82 the least) | sf, -20 C, 1.62 V | 48.30 | <= 50 us | met |
| settle_ramp_1us_rc | startup_1us.settle_us | | 29.53 us (26.32 the least) | sf_rc_high, -20 C, 1.62 V | 42.37 | <= 50 us | met |
| settle_ramp_1ms_rc | startup_1ms.settle_us | | 37.71 us (34.86 the least) | sf_rc_high, -20 C, 1.62 V | 60.47 | <= 50 us | met, 7.3 us under the 45 us of the settle margin |
| supply_current_rc | dc.idd_ua | | 9.305 uA (9.055 the least) | ff_rc_low, 85 C, 1.98 V | 9.30 | <= 10 uA | met |
| loop_pm_main | loop.pm_main_deg | 64.61 deg | 58.07 (69.58 the most) | sf, -20 C, 1.98 V | 57.51 | >= 45 deg | met |
| loop_gm_main | loop.gm_main_db | 13.66 dB | 12.16 (15.33 the most) | sf, -20 C, 1.98 V | 12.05 | >= 10 dB | met |
| loop_pm_ptat | loop.pm_ptat_deg | 54.20 deg | 51.11 (55.85 the most) | sf, -20 C, 1.62 V | 50.64 | >= 45 deg | met |
| loop_gm_ptat | loop.gm_ptat_db | 24.09 dB | 23.16 (25.10 the most) | sf, -20 C, 1.62 V | 23.10 | >= 10 dB | met |
| psrr_1khz (stretch) | ac.psrr_1khz_db | 55.16 dB | 49.03 dB (58.97 the most) | sf, -20 C, 1.62 V | 48.70 | >= 50 dB | missed |
| lowest_supply (stretch) | line.vdd_min_v | 1.25 V | 1.41 V (1.15 the least) | sf, -20 C | 1.41 | <= 1.5 V | met |
| mismatch_sigma (stretch) | sigma / mean of dc.vref_mv | 1.629 % | | tt, 40 samples | 1.274 % | <= 1 % | missed; 1.366 % over 500 samples (Monte Carlo, below) |
| area (stretch) | bandgap.area_um2 | | 43,136 um2 | | 43,634 | <= 30,000 | missed |

The least settle margin is that of settle_ramp_1ms_rc: 37.71 us against the 45 us the settle rows' margin asks
(and the 50 us of the limit). The smaller filter raised the noise by about 9 % at its worst point and left its
low-pass near 43 kHz, inside the 10 Hz to 100 kHz band (Noise). mismatch_sigma's 40 samples draw each device's
mismatch in the netlist's device order, which R4's two fewer segments changed: another draw of the same statistic
(1.274 % before), which 40 samples estimate within about 11 % (one standard error); make mc's 500 samples give
1.366 %.

The loop rows are the project's own (signoff/bandgap.toml; Stability), the others the specification's. Comp's
step from 4 to 8 units (the `.ci/run` of 9f85177 against the signoff run of 5de12c1) moved the settle rows down by
0.5 to 1.4 us and psrr_1khz down by 2.2 dB at its worst point.

The status column is the one signoff writes into spec/table.md. signoff's spec check itself stopped at the
noise row with OSError(36, 'File name too long'): it reads the locked row's out_of_reach entries, which are the
three attempts' texts, as paths of files. So it judged the five rows before noise and none after, and the two
faults that need a clean spec run (r2_scaled_1p3 and startup_deleted) ended in 'spec does not run without the
fault either'. q2_unit_dropped was caught by lvs:bandgap (Xpnp/XQ2_1 count 5 in the schematic, 4 in the layout).
These stand as `tool:` rows of signoff/pending, with `make spec-table` (signoff's status of every row from the
table, against signoff/pending) and tests/test_faults.py (each fault's patch on a copy, at one point on the
schematic) in their place.

The one missed tc_box point of the run at 9a96888: at sf, 1.8 V, the bench's fresh .op at one temperature
landed on a false solution of the simulator, the PTAT loop's node vy at 4.09 V, above VDD, so the box TC read
411.54 ppm/C. temp.sp checks every probed node against the rails and solves such a point again, first with gmin
at 1e-13 S, then as a .dc temp sweep from the point before. dc.sp, line.sp and noise.sp now carry the same rail
check (tests/test_bandgap_benches.py, tests/test_bandgap_noise.py). The run above was made before the other
three benches had it; its tc_box points needed no retry. In the `.ci/run` of 43b6238 one temperature point was
solved again, in temp at sf, 1.8 V (retried = 1; tc_ppm 25.23, Vref 738.59 to 740.55 mV); no other run retried.

### Crossings

`make crossings` (benches/bandgap/crossings.toml: the block's configuration with the six process-and-passives
corners the lock does not name) at commit 15cb5e6, 2026-12-26, on the extracted netlist: the dc bench at every
process corner with typical, high and low passives, -20 / 27 / 85 C and 1.62 / 1.98 V (90 runs, 122 s wall at
-j 4, 5.4 core-minutes with the extraction), and the start-up benches at every process corner with passives high,
-20 and 27 C, 1.62 V (20 runs). No point misses a row.

| passives | Vref (mV), least and most over the 5 corners, 3 temperatures, 2 supplies | supply current (uA), most | its point |
|---|---|---|---|
| typical | 738.48 .. 742.17 | 7.969 | ff, 85 C, 1.98 V |
| high | 738.68 .. 742.33 | 6.969 | ff_rc_high, 85 C, 1.98 V |
| low | 738.25 .. 742.03 | 9.305 | ff_rc_low, 85 C, 1.98 V |

Slow and cold (ss, -20 C, 1.62 V): Vref 741.93 mV, 7.519 uA; fast and hot at the low supply (ff, 85 C, 1.62 V):
739.20 mV, 7.964 uA. Passives low raise the current by about 17 % (R4 and R2 lower); the most, 9.305 uA, is the
supply_current_rc row's own point, 0.70 uA under its limit.

| passives high | settle_ramp_1us (us), -20 / 27 C | settle_ramp_1ms (us), -20 / 27 C |
|---|---|---|
| tt_rc_high | 27.48 / 25.63 | 35.79 / 33.99 |
| ss_rc_high | 28.30 / 26.32 | 36.53 / 34.86 |
| ff_rc_high | 26.77 / 24.89 | 35.11 / 33.02 |
| sf_rc_high | 29.53 / 27.29 | 37.70 / 35.83 |
| fs_rc_high | 25.86 / 23.76 | 34.03 / 31.59 |

sf and ss are the slowest, as the lock's `_rc` rows assume; every point is under the 45 us of the settle margin.

### The compensation capacitor (comp)

The first extracted runs, before comp (the layout of commit b90e904: `signoff run signoff/bandgap.toml` at
6597a71 with KLU, and decks by hand on the extraction of the run at a10a661, 2026-12-25), started cleanly at 27
and 85 C but not at -20 C: at tt, -20 C, 1.8 V and at sf, -20 C, 1.62 V the 1 us and 1 ms ramps printed 200 us
(and at ss, 27 C, 1.8 and 1.98 V the 1 us ramp). A transient of the extracted
netlist at tt, -20 C, 1.8 V showed a limit cycle after the start: Vref 0.61 to 0.75 V, Va 0.15 to 0.80 V,
VBIASU 0.77 to 1.17 V and the start node 0.1 to 0.7 V, about 3 us a period; the same netlist with every wiring
resistor shorted (its capacitance only) did the same, and the operating point itself (reached by .op) was stable
to a 10 mV step on VDD. So the extracted capacitance alone (wiring, and the drawn junctions' areas) brings on a
large-signal limit cycle beside a stable operating point; which loop's margin it takes is not measured (no
loop-gain bench). 2 pF from VBIASU to VDD
(an ideal capacitor in a trial deck) gave a clean start in 27.4 us (C only) and 27.6 us (rc); the block now has
it drawn (comp: 4 lvt units of 6/12 um, gate on VBIASU, drain, source and well on VDD, about 2.4 pF in inversion).
On the schematic it moved the settle rows to 32.76 us (1 us ramp) and 43.83 us (1 ms ramp), both at sf, -20 C,
1.62 V (`signoff sim signoff/bandgap.toml startup_1us startup_1ms --schematic` at 9a96888). No loop-gain bench
exists yet: the phase margin at each corner is not measured.

### Stability (the loop bench)

`benches/bandgap/loop.py`, a command bench of signoff/bandgap.toml, measures each loop's return ratio by Tian's
injection. It flattens the block's netlist as signoff hands it over (the schematic or the extracted cell), moves
the drains that drive the loop's node onto a probe node, and puts the probe between them and the node: a 0 V
source for the voltage run and a 1 A current into the node for the current run, each an `.ac dec 10` from 10 Hz
to 1 GHz about the operating point. T = (Tv Ti - 1) / (Tv + Ti + 2), so the load on both sides of the break
counts.

| loop | node | driving drains |
|---|---|---|
| main | VBIASU | the amplifier's pair on va and its load mirror's output (gate xm) |
| PTAT | gp | the PTAT pair on va and its load mirror's output (gate xp) |

It prints pm_main_deg, gm_main_db, ugf_main_hz and the same for ptat, and vref_op_mv; an operating point with
Vref outside 675..825 mV prints 0 for every margin. The phase margin is the least at any unity-gain crossing; the
gain margin is taken at the first -180 degree crossing above the lowest unity-gain frequency, or, without one below
1 GHz, as the least 1 / |T| above it. The project's own rows loop_pm_main, loop_pm_ptat (at least 45 degrees) and
loop_gm_main, loop_gm_ptat (at least 10 dB) judge it at the five process corners, -20 / 27 / 85 C and 1.62 / 1.98 V.
tests/test_bandgap_loop.py puts the same probe into a loop loaded on both sides (a VCCS with its own RC, a load
RC, a buffered RC) and finds the hand return ratio gm (Za || Zb) / (1 + s Rc Cc) within 1e-4 at every frequency,
where the voltage run alone is more than 10 % off.

Worst points (`signoff sim signoff/bandgap.toml loop`, 2026-12-25, on the tree of the commit that added the
bench; the comp figures of 4 units on the same tree with units = [4]):

| netlist, comp | main PM (deg) | main GM (dB) | PTAT PM (deg) | PTAT GM (dB) |
|---|---|---|---|---|
| schematic, 4 units, 30 points | 57.67 (sf, -20 C, 1.98 V) | 12.20 (sf, -20 C, 1.62 V) | 55.61 (sf, -20 C, 1.62 V) | 22.16 |
| extracted, 4 units, sf at -20 C only | 44.74 (1.98 V) | 8.72 (1.98 V) | 50.39 (1.62 V) | 23.20 |
| extracted, 8 units, 30 points | 57.51 (sf, -20 C, 1.98 V) | 12.05 (sf, -20 C, 1.98 V) | 50.64 (sf, -20 C, 1.62 V) | 23.10 |

The extraction's capacitance took 13 degrees and 3.5 dB off the main loop, so comp went from 4 to 8 units (about
2.4 to 4.8 pF; the block's outline is unchanged). The main loop's unity-gain frequency fell from 235 to 167 kHz at
that point. The same runs at sf, -20 C, 1.62 V gave settle_us 35.71 (1 us ramp) and 48.30 (1 ms ramp) against
36.26 and 49.35 with 4 units.

The loop figure against a second simulation (tests/test_bandgap_loop.py, on the schematic at tt, 27 C, 1.8 V,
2026-12-26, tree of ac8d228): the loop bench gives the main loop 70.71 degrees there, and a transient with 1 mV
stepped in series with the amplifier's Vb input moves V(va) - V(vb) by 1 mV with no overshoot (0.000 %), where a
second-order loop of 70.7 degrees would give 1.1 %. The test turns the overshoot into a second-order margin
(76.3 degrees for none) and asks the two within 10 degrees; 30, 45 and 60 degrees would have shown 41, 23 and
9 %.

## Benches

Each deck in benches/bandgap/ runs the block on VDD = {vdd} at the corner and temperature that signoff sets, with
VREF unloaded (the filter is inside the block), IPTAT into a diode-connected nfet_01v8 of 2/1 um, and VBIASU and
VBIASL open, unless the table says otherwise. You run one with `signoff sim signoff/bandgap.toml BENCH` (add
`--schematic` for the schematic). The full grid is every corner (tt, ss, ff, sf, fs) at -20 / 27 / 85 C and
at 1.62 / 1.8 / 1.98 V. A bench whose notes give failing values prints them unless Vref lies within 675..825 mV
(the operating check, design review DR5); dc, line, noise and temp also fail a point where a probed node (VREF,
VBIASU, VBIASL, va, vb, ve2, ve3, vy, gp, xp, xm, su) leaves -0.1 V .. VDD + 0.1 V after a second solution
(Simulator aids, below). The loop bench is a script (Stability).

| bench | what it prints | points | notes |
|---|---|---|---|
| dc | vref_mv, V(VREF); idd_ua, the supply current; retried | vref_typical: tt, 27 C, 1.62 / 1.8 / 1.98 V; supply_current: the full grid; supply_current_rc: ff_rc_low and fs_rc_low, 85 C, 1.98 V; mismatch_sigma: 40 samples at tt | one .op; fails with 0 mV and 1000 uA |
| temp | tc_ppm, Vref's box TC: (max - min) / (mean x 105 C); dvbe_slope_err_pct: abs(slope / 198.4 uV/K - 1) x 100, slope the least-squares slope of V(va) - V(ve2) against temperature; dvbe_slope_uv_k, vref_min_mv, vref_max_mv, retried | tc_box, dvbe_slope: every corner at 1.62 / 1.8 / 1.98 V | a fresh .op at each temperature from -20 to 85 C in 5 C steps (22 points; the rows ask 5 C or finer); 198.4 uV/K = (k_B / q) ln(kN) = 86.17 uV/K x ln 10; fails with 1e6 ppm/C and 1e3 % |
| line | reg_mv_per_v: (max - min of Vref from 1.62 to 1.98 V) / 0.36 V; vdd_min_v: the lowest VDD down to which Vref stays within 1 % of its 1.8 V value; vref_1v8_mv, retried | line_regulation, lowest_supply: every corner at -20 / 27 / 85 C | .dc of VDD from 1.98 V down to 1.00 V in 10 mV steps; fails with 1e3 mV/V and 10 V |
| noise | vn_uvrms, onoise_total from 10 Hz to 100 kHz; vn_1khz_nv, the density at 1 kHz (index 20 at dec 10; from commit a3344e7 to 9f85177 the bench read index 40, which at dec 10 is 100 kHz); r4_kohm, R4 of the replica string; retried | noise: the full grid | .noise at dec 10 on the default solver (Bench times); the resistors' thermal noise comes from the bench's generators (Noise); fails with 1e6 uVrms |
| ac | psrr_1khz_db: -20 log10 of the magnitude of V(VREF) at 1 kHz, for 1 V of AC on VDD; psrr_100khz_db, the same at 100 kHz | psrr_1khz: every corner at -20 / 27 / 85 C and 1.62 / 1.98 V | .ac dec 20 10 1meg about the operating point: 1 kHz is index 40, 100 kHz index 80; fails with 0 dB; psrr_tran is its second simulation (Figures on the schematic) |
| psrr_tran | psrr_tran_db: 20 log10(10 mV / amplitude); ripple_uv, the amplitude | tt, 27 C, 1.8 V (tests/test_bandgap_iptat_psrr.py) | VDD {vdd} plus a 10 mV, 1 kHz sine; a transient from the operating point (no uic) over 3 ms, largest step 2 us; the amplitude below |
| iptat | iptat_ua, I(VIPTAT) at 27 C; iptat_m20_ua and iptat_85_ua at -20 and 85 C; iptat_tc_ppm: (I(85 C) - I(-20 C)) / (I(27 C) x 105 C); iptat_ptat_err_pct: (slope x 300.15 K / I(27 C) - 1) x 100, slope the least-squares slope of I(VIPTAT) against temperature | no row (DR11; the datasheet states it): every corner at 1.62 / 1.8 / 1.98 V | IPTAT into the load through a 0 V sense source VIPTAT; one .op at 27 C, then the 22 fresh .op of temp; a current VT / R(T) over a resistor whose value falls with temperature gives more than an ideal PTAT current (PTAT output IPTAT); the check holds at 27 C and every temperature; fails with 0 uA, 0 ppm/C and 1e3 % |
| ptat_step | ptat_step_na: I(VIPTAT) at 9 us less its value at 29 us (20 nA for a 1:1 output mirror); ptat_undershoot_pct: (the value at 29 us - the least value after the step) / ptat_step_na x 100 | no row (DR11): every corner at 27 C, 1.8 V | 20 nA with 10 ns edges into the node vy at 10 us, held to the end at 30 us; the loop takes it off its output mirror's branch Y, and IPTAT (branch O) follows; a first-order answer gives 0 %, a loop near its stability edge rings far past its new value; largest step 50 ns; the check at 9 us; fails with 0 nA and 1e3 % |
| startup_1us | settle_us (Settling, below); vref_final_mv | settle_ramp_1us: the full grid; settle_ramp_1us_rc: ss_rc_high and sf_rc_high at -20 / 27 C, 1.62 V | VDD a ramp from 0 V in 1 us, every node from 0 V (uic); a bench switch (on 1 kOhm, off 1 TOhm) ties VBIASU and VBIASL to VDD until the ramp ends, so the block's own start-up must leave the zero-current state, as the paper describes it (section 2); .tran to 200 us past the ramp on the step grid of Simulator aids (steps within 2 us for 80 us after the release) |
| startup_1ms | as startup_1us | settle_ramp_1ms and settle_ramp_1ms_rc, at the points of the 1 us rows | as startup_1us with a 1 ms ramp, steps of up to 20 us while held |
| headroom | in V: vsg_mirror_v = VDD - V(VBIASU); vds_mp1a_v = VDD - V(pa); vds_mp1b_v = V(pa) - V(va); vds_mp3b_v = V(pc) - V(VREF); vbe1_v = V(va); vgs_pair_v = V(va) - V(tail); vds_pair_v = V(VBIASU) - V(tail) and vdsat_pair_v of one Va-side pair unit; vds_tail_v = V(tail) and vdsat_tail_v of one tail unit (amp_tail side B); the four margins of Headroom; vref_mv | no row: on the schematic at the points of Headroom | one .op; vdsat is BSIM4's; no failing value: you judge the point by vref_mv (675..825 mV) |
| mismatch | vref_mv; vos_uv = V(va) - V(vb), the amplifier's offset as the loop holds it; vos_part_pct = -gain x vos / Vref x 100, its share of Vref; mirror_part_pct = (I(MP3b) / (k I(MP2b)) - 1) x 100, from the cascode units' drain currents | no row (mismatch_sigma is dc's vref_mv over the same samples): on the schematic, tt, 40 samples | one .op a sample; with Va = Vb + vos the loop sets I = (Va - vos) / R3 + (dVBE - vos) / R2, so Vref = k I R4 falls by gain x vos (the gain of Mismatch); mismatch_table.py takes the rest (resistor ratios, PNPs, branch a's ratio) as the sample's deviation from the mean less these two parts |
| mismatch_split | as mismatch | no row: on the extracted netlist, tt, 40 samples (Monte Carlo on the extracted block) | a command bench: the block flattened as signoff hands it over, a 0 V source in series with the cascode drains on VREF and on vb for the two branch currents; otherwise mismatch.sp's circuit, .nodeset and gain |

### Settling

settle_us is the time from the ramp's end until V(VREF) enters and stays within +-1 % of its final value, V(VREF)
200 us after the ramp's end (the run's last point). The entry is interpolated linearly in the deviation between
the last point outside and the next, and is 0 if Vref is inside from the ramp's end on. If the final value lies
outside 675..825 mV (the block did not start), or Vref enters only at the last point, the bench prints the
window's length, 200 us. The .control block reads no parameters, so if you change `.param tramp` you change the
.tran line and t_ramp with it.

### The amplitude of psrr_tran

psrr_tran linearises V(VREF) onto a 1 us grid and takes the window from 1 to 3 ms, two whole periods (the filter
and the loops settle within 50 us). It subtracts the window's mean and projects the rest on the sine and cosine of
1 kHz: a_s = 2 mean(v sin), a_c = 2 mean(v cos), amplitude sqrt(a_s^2 + a_c^2). Its tight tolerances resolve the
microvolt ripple.

### Simulator aids

- KLU: every deck but noise.sp asks for it, for the extracted netlist's wiring resistors; signoff/bandgap.toml
  gives the reason and its count of about 35,000.
- The tight tolerances of Findings: every deck but the start-up benches.
- `rshunt=1e12` in every deck: What the simulator did on the way lists the false solutions it removed; those at
  fs, 27 C, 1.8 V and ff, -20 C, 1.98 V were on the design after commit e475af3 (2026-12-25), and without rshunt
  the 1 ms ramp at the second never started. Its 0.76 pA at Vref is a millionth of the core's currents.
- `.nodeset` in every deck that starts from an operating point: the inner nodes near the working point, the start
  node su near 0.1 V (released), for the reason in What the simulator did on the way; the operating check judges
  the point found.
- `method=gear` and `reltol=1e-4` in the start-up benches: What the simulator did on the way; with either aid the
  runs named there started in 29 to 39 us. psrr_tran and ptat_step integrate with gear too.
- One fresh .op a temperature in temp and iptat: the .dc temp sweep's jump (What the simulator did on the way)
  put a node at -3.6 kV, on the design of the commit after 62a7868, and the operating check turned it into the
  failing value.
- Second solutions: the false solution of the run at 9a96888 (Figures on the extracted netlist) lay at sf, 1.8 V,
  70 C, vy at 4.09 V with the PTAT loop's output mirror off and Vref 5 mV low. A point off the rails is solved
  again with gmin at 1e-13 S (ngspice's default is 1e-12 S), which takes the solver another way; temp and line
  then try a sweep from the point before. Gmin goes first because in `.ci/run` at 0640c47 that sweep alone landed
  on the false solution again (vy at 4.12 V at sf, 1.8 V, 35 C), where gmin at 1e-13 S found vy at 0.659 V.
  `retried` prints how many second solutions a run took.
- The start-up benches' step grid: steps of up to 20 us while the biases are held, then a PWL source on a node of
  its own (VGRID into 1 kOhm) whose corners every 2 us for 80 us after the release are breakpoints. On the
  extracted netlist of the `.ci/run` of d7e1672 (its 20-unit filter), one after the other on a loaded machine:

  | deck | point | settle_us | timepoints | core-seconds |
  |---|---|---|---|---|
  | startup_1ms, largest step 2 us (the old deck) | tt, 27 C, 1.8 V | 38.653 | 802 | 65.1 |
  | startup_1ms, the grid | tt, 27 C, 1.8 V | 39.228 | 432 | 42.7 |
  | startup_1ms, a grid of 0.25 us (the reference) | tt, 27 C, 1.8 V | 39.036 | 1,607 | 84.0 |
  | the reference with the largest step 2 us while held | tt, 27 C, 1.8 V | 39.037 | 2,102 | 144.4 |
  | startup_1ms, the old deck | sf_rc_high, -20 C, 1.62 V | 60.467 | 747 rows | |
  | startup_1ms, the grid | sf_rc_high, -20 C, 1.62 V | 60.927 | 417 | 40.8 |
  | startup_1ms, a grid of 0.25 us | sf_rc_high, -20 C, 1.62 V | 60.821 | 1,624 | 127.1 |
  | startup_1us, largest step 500 ns (the old deck) | tt, 27 C, 1.8 V | 27.492 | 577 | 48.3 |
  | startup_1us, the grid | tt, 27 C, 1.8 V | 27.551 | 372 | 26.0 |
  | startup_1us, a grid of 0.125 us (the reference) | tt, 27 C, 1.8 V | 27.562 | 2,943 | 146.2 |
  | startup_1us, the grid | sf_rc_high, -20 C, 1.62 V | 42.495 | 376 | 26.3 |
  | startup_1us, a grid of 0.125 us | sf_rc_high, -20 C, 1.62 V | 42.370 | 2,933 | 150.7 |

  So the grid reads within 0.2 us of the fine grids, on the long side, where the old 1 ms deck read up to 0.38 us
  short; the held ramp's step does not matter (39.036 and 39.037). Without the grid (largest step 20 us
  throughout) the 1 ms deck read 37.74 us, and ngspice's trtol at 1 or 2 in its place 38.43 and 38.22, all short.
  A block that settles later than 80 us after the release is judged on coarser steps, but it misses the row by
  far.

## Bench times

One run of each bench on the extracted netlist (rc), alone on the 8-core machine with `/usr/bin/time`, tt, 27 C,
1.8 V (ac at 1.62 V), in core-seconds (user + system). Before: the run folders of `signoff run
signoff/bandgap.toml` at commit 9a96888 (a ring round every child, 32,563 wiring resistors). After: the run
folders of `.ci/run` on a clean clone of commit 4d7846f (shared rings, 10,181 wiring resistors, the rail checks in
dc, line and noise, noise at dec 10), 2026-12-25.

| bench | before | after | budget (architecture section 9) |
|---|---|---|---|
| dc | 6.3 | 4.6 | 6 |
| temp (22 fresh .op) | 22.3 | 17.9 | 15 |
| line | 16.0 | 12.4 | 15 |
| noise (the default solver: ngspice refuses .noise under KLU) | 45.4 | 15.3 | 20 |
| ac | 9.2 | 6.2 | 6 |
| startup_1us | 44.1 | 50.8 (33.9 at 1.62 V) | 30 |
| startup_1ms | 52.8 | 44.3 | 40 |
| startup_1ms, the block without its switch (fault startup_deleted) | | 50.4 | |

Those runs were made without signoff's `.spiceinit`, which sets `ngbehavior=hsa` (HSPICE compatibility). Under
it, the same decks of the `.ci/run` of c1cacbf (tt, 27 C, 1.8 V; ac at 1.62 V), one at a time on the otherwise
idle machine, 2026-12-25, in core-seconds: dc 3.3, temp 19.5, line 39.5 (the deck of 0684157, which stops its
sweep below 1.62 V once Vref leaves 1.2 % of its 1.8 V value), noise 16.4, ac 4.8, startup_1us 28.3, startup_1ms
37.3. Inside a signoff run, eight at a time, each takes about 1.5 to 2 times as long (the run folders' times).

What `ngbehavior=hsa` does to these decks (run by hand with and without signoff's `.spiceinit`):

- The kit's PNP converges slowly: a lone sky130_fd_pr__pnp_05v5_W3p40L3p40 on a 1 uA source took 1,089 Newton
  iterations over a 99-point sweep against 207 without hsa, and a MOS 776 against 303.
- The line bench's 99-point sweep fell into dynamic gmin stepping at 23 points and took 317 s (16 s without hsa).
  Tighter or looser tolerances, a larger `itl2` and the default sparse solver did not change that. Most of those
  points lie below the block's lowest supply. A deck that stopped its sweep there (commits 0684157 to 49b9386) gave
  the same figures at ss, -20 C by hand in 85 s, and its 15 runs took 1,200 s in the `.ci/run` of 9f85177 against
  2,209 s. It is withdrawn: in the `.ci/run` of 49b9386 the same point's extraction (its nodes numbered otherwise)
  put the points from 1.84 to 1.72 V on a false solution (Vref 0.795 V, off the rails), the deck took its stop band
  from that 1.8 V value before the rail check solved those points again, and its second sweep ended at its first
  point, one row that the control language reads as a scalar, so the run gave no value. The full sweep solves
  such points again first.
- The transients are the same: the 1 ms start-up at tt, 27 C, 1.8 V takes 1,888 iterations either way, and its
  factorisation 16.4 s with hsa and 17.1 s without, run one after the other.

Where the factorisation goes: the 1 ms start-up at tt, 27 C, 1.8 V with the VSS nodes of one region of the
extracted netlist merged into one (the deck unchanged, 1,885 to 1,888 iterations, settle_us within 0.006 us), one
run after the other while a `.ci/run` kept the other cores busy:

| VSS nodes merged | factorisation (s) | matrix load (s) | analysis (s) |
|---|---|---|---|
| none | 44.2 | 22.6 | 76.9 |
| the string's (its segments' substrate terminals and the filter's plates) | 6.9 | 23.2 | 40.3 |
| every VSS node | 7.2 | 25.2 | 43.4 |

The same deck's factorisation took 16.4 s a few minutes earlier under a lighter load, and 44.2 s here: with the
string in the mesh, the factors outgrow the cache and the runs beside it slow it down, which is why a bench inside
signoff's run (eight at a time) takes 1.5 to 2 times as long as alone. With the string's nodes merged it stays near
7 s. The string's 459 segments each tie their substrate terminal into the VSS mesh, and that mesh, reduced,
couples them with the rest: 586 of the 7,302 VSS resistors, but most of the fill-in. Runs four at a time gave the
same order for the other regions: the amplifier's, PTAT and start-up pairs' cut the factorisation by two thirds,
the PNP array's and the top level's (rings and straps) by a tenth or less.

Two layouts of the string did not help: its own p-tap ring (ring = true) gave 16,101 VSS resistors and a slower
run (87 s against about 64 s), and an n-well under the whole string tied to VSS by an n+ tap ring gave 10,004 VSS
resistors and the same factorisation (18.9 s against 18.7 s, the two run at once). The matrix load is mostly the
string too: 459 res_xhigh_po segments alone take 7.9 ms an iteration of the block's 9.2. So the start-up benches
cost what the string's segment count costs, and the 3.75 um segment was chosen for the tc_box row's count
resolution (Sizing).

The supply nets' resistors were most of the cost of the operating-point and noise benches, not of the
transients: the start-up benches still take 800 timepoints (1 ms at a largest step of 2 us, then the start) of
about 55 ms each, their matrix load and factorisation split about evenly. With every VSS resistor shorted by
hand in the shared-ring netlist that still had the string's ring (18,148 resistors), the 1 ms start-up took 35 s
against 48 s. Noise at dec 10 gave 210.585
uVrms against 210.732 at dec 40 at tt, 27 C, 1.8 V on the extracted netlist (-0.07 %), so the bench takes dec 10
(tests/test_bandgap_noise.py compares the two on the schematic).

Inside signoff's run of the `.ci/run` of 43b6238 (2026-12-26: the string in its n-well, the start-up benches'
step grid, the 12-unit filter) against that of d7e1672 (2026-12-25), eight at a time, from each run folder's
files, in seconds of wall time a run (about its core time, one thread each):

| bench | runs | median | worst | sum | d7e1672: median, worst, sum |
|---|---|---|---|---|---|
| dc | 87 | 3 | 4 | 266 | 3, 7, 369 |
| temp | 15 | 15 | 90 | 416 | 24, 135, 568 |
| line | 15 | 85 | 203 | 1,379 | 123, 354, 2,359 |
| noise | 45 | 10 | 11 | 451 | 18, 33, 868 |
| ac | 30 | 4 | 5 | 127 | 6, 7, 179 |
| loop | 30 | 8 | 9 | 243 | 13, 14, 381 |
| startup_1us | 49 | 20 | 25 | 985 | 35, 55, 1,977 |
| startup_1ms | 49 | 23 | 29 | 1,154 | 47, 71, 2,625 |

The bandgap's spec took 680 s against 1,217 s, its faults 438 s against 1,094 s (startup_deleted's 45 runs of
the 1 ms bench on the dead block, two at a time, 424 s against 1,078 s), pex 48 s, drc 22 s, lvs 11 s; the tests
took 105 s on eight workers (573 tests). The step grid halves the start-up benches' timepoints; the string's
substrate in 4 nodes (Layout) halves KLU's fill-in, which every KLU bench feels, and the default solver of noise
too. The line bench still solves a few points by gmin stepping under hsa.

Inside signoff's run of the `.ci/run` of 9f85177 (2026-12-25), eight at a time, from each run folder's files
(seconds of wall time a run, which is about its core time, one thread each):

| bench | runs | median | worst | sum |
|---|---|---|---|---|
| dc | 87 | 3 | 6 | 328 |
| temp | 15 | 23 | 109 | 546 |
| line (the withdrawn deck that stopped below the lowest supply) | 15 | 63 | 170 | 1,200 (2,209 in the `.ci/run` of c1cacbf) |
| noise | 45 | 21 | 48 | 1,020 |
| ac | 30 | 6 | 8 | 186 |
| loop | 30 | 15 | 17 | 440 |
| startup_1us | 49 | 51 | 75 | 2,477 |
| startup_1ms | 49 | 55 | 75 | 2,812 |

There the bandgap's spec took 1,179 s and its faults 1,123 s (startup_deleted's 45 dead-block runs of the 1 ms
bench, two at a time: 1,121 s), and the tests 109 s on eight workers against 282 s on one (537 tests; the run of
c1cacbf's tree by hand, one worker, 517 tests).

The whole bandgap run inside the `.ci/run` of 4d7846f: spec 1352 s and faults 1197 s wall. The faults run their points two
at a time: startup_deleted's 45 runs of the 1 ms bench on a dead block take about 19 minutes of the run's wall
time, although signoff cannot judge them (its spec check stops at the noise row). The crossing rows added 8
start-up runs and 2 dc runs to spec.

On the schematic (before the layout), one run of each deck, tt, 27 C, 1.8 V (ac at 1.62 V), combined models,
`/usr/bin/time`, from the signoff run folders of commit 4cc3f94 (dc, temp, noise, ac, iptat) and the trees after
it (ptat_step at 6676c2f, the start-up benches at c6a1c16), 2026-12-25, in core-seconds: dc 0.90; temp 4.14;
noise 1.51; ac 1.06; iptat (23 .op runs) 4.62; ptat_step 10.79; startup_1us 11.58; startup_1ms 14.74; line (99
points, 10 mV; commit 6dd62d1) 27.2.

## Findings

- The kit's lvt PMOS model bins stop at L = 20.2 um in signoff's model set (libs.tech/combined/continuous/
  models_fet.spice; the libs.ref pm3 files of libs.tech/ngspice/sky130.lib.spice bin L up to 100 um), and a longer
  unit would draw, then fail in ngspice with 'could not find a valid modelname'. The library now refuses it:
  mirror_pmos_cc and pair_nmos check W and L against every bin (lmin, lmax, wmin, wmax) of the device's model files,
  read at run time (mos_units.check_size), and name the field, the value and the allowed range (pfet_01v8_lvt: L 0.35
  to 20.2 um, W 0.42 to 100 um; nfet_01v8: L 0.15 to 20.2 um, W 0.42 to 100 um). The amplifier load uses 20 um.
  tests/test_primitives.py::test_an_lvt_unit_longer_than_the_kits_model_bins_is_refused passes.
- signoff notes that resistors were typical in every run (no corner sets res): the rows see no resistor corner.
- Tight tolerances (`reltol=1e-6 vntol=1e-9 abstol=1e-14`) in every bench but the start-up benches: with ngspice's reltol of 1e-3 the
  core's solution moved by up to 0.7 mV from point to point.
- signoff applies a planted fault's patch to the committed tree, not to the working copy: a fault patch written
  against uncommitted changes does not apply (startup_deleted in the run on the working tree after b9df35d).
- signoff's spec check stops with OSError(36, 'File name too long') at the noise row: it reads the locked row's
  out_of_reach entries as paths of files, and they are the attempts' texts. A configuration of the same limits
  file with made-up benches showed it in 5 minutes, and a pending row for the error item (NAME:spec:run) turns
  the check from ERROR to OPEN. The rows after noise are then not judged, though spec/table.md gives each its
  status (Layout, Figures on the extracted netlist).

## Open

In signoff/pending: the noise row, missed at every point on the extracted netlist and out of reach (Noise;
Layout, Figures on the extracted netlist); the stretch rows mismatch_sigma, psrr_1khz and area; the datasheet;
and the `tool:` rows of signoff's spec check, which stops at the noise row, so
that signoff itself judges neither the rows after noise (the `_rc` and loop rows among them; make spec-table reads
their status) nor the faults r2_scaled_1p3 and startup_deleted.

Not run: IPTAT on the kit's sky130.lib.spice (with the resistors' temperature coefficient). The schematic figures
above (Figures on the schematic, Noise, Headroom, Mismatch) were made before the compensation capacitor, the
12-unit filter and R4 of 66 segments, and are not rerun with them, except the settle rows and the offset runs
(Start-up, Figures on the schematic). The line bench still falls into gmin stepping at a few points
under hsa, and its runs (85 s median, 203 s worst inside the `.ci/run` of 43b6238) stay over the 15 s budget of
architecture section 9; temp's worst run (90 s) and the loop bench (8 s) are over theirs too.
