# bandgap: design note

The bandgap is the cascode-mirror current-mode reference of *A CMOS Bandgap Reference Voltage Generator for a CMOS
Active Pixel Sensor Imager* (Kim, Cho, Kim), section 2, Fig. 1 and equations (1) to (3), redrawn for sky130A's 1.8 V
devices (architecture sections 2 and 5). It gives a reference voltage at VREF and a PTAT current at IPTAT. Its
characteristics are in the datasheet, doc/datasheet/bandgap.md, which `make datasheet` generates from a run; its xschem
symbol and Verilog-A model are in doc/views.md. This note gives the design, its sizing and layout, and the study
behind each row, with the runs that back today's figures. Its code is `pigment_ring/blocks/bandgap.py` and
`pigment_ring/templates/bandgap.spice.j2`, its parameters `designs/bandgap.toml`, its sign-off
`signoff/bandgap.toml`, its benches `benches/bandgap/`.

On the extracted netlist every binding row is met at every point but noise, which is out of reach (Noise), and so
are the project's restart rows, the block started again after a short power-off (Restart). The stretch rows area and
mismatch_sigma are missed (Figures on the extracted netlist).

## Circuit

Vref = k I R4 = (VBE1 / R1 + VT k ln(kN) / R2) R4, k = 2, N = 5 (equation 3).

| role | cell (designs/bandgap.toml) | what |
|---|---|---|
| Q1, Q2, Q3 | bandgap_pnp (pnp_array, n3 = 3) | kit PNP 3 x 3 tile: Q1 at the centre, five Q2 units and the three Q3 units (the PTAT loop's, emitter E3) round it, each group's centroid on Q1; one outer ring of 16 dummies |
| R1, R2, R3 = k R1, R4 = R4A + R4B, R5 | bandgap_res (res_string, rows = 3) | res_xhigh_po, w 1.41 um, l 3.75 um segments: 109, 24, 218, 34 + 32, 20, folded into 3 rows, the tap VBIASL between R4A and R4B near 360 mV, every resistor's centroid at the string's centre |
| MP1a, MP2a, MP3a | bandgap_mirror (mirror_pmos_cc) | pfet_01v8_lvt 6/12 um units 2 : 1 : 2, gates on VBIASU |
| MP1b, MP2b, MP3b | bandgap_cascode (mirror_pmos_cc, sources a branch) | the same units, gates on VBIASL |
| amplifier pair | bandgap_amp_pair (pair_nmos) | nfet_01v8 8/4 um, 2 units a side, Va and Vb straight on the gates (no level shifter, DR8) |
| amplifier load | bandgap_amp_load (mirror_pmos_cc) | pfet_01v8_lvt 1.35/20 um, 2 units a side, diode on the Vb side |
| amplifier tail | bandgap_amp_tail (pair_nmos) | an NMOS 1:1 mirror of 8/4 um units, side A the diode |
| tail bias | bandgap_amp_bias (mirror_pmos_cc) | one pfet_01v8_lvt 3/12 um unit on VBIASU into the tail diode |
| filter | bandgap_filter (mim_array) | 12 cap_mim_m3_1 units of 22 x 20 um (drawn 6 x 2 over the string), about 10.6 pF from VREF to VSS, across R4 (tau about 3.9 us), no dummy ring; 5,280 um2 of plate (Start-up) |
| compensation | bandgap_comp (mirror_pmos_cc) | 8 pfet_01v8_lvt units of 6/12 um, gate on VBIASU, drain, source and well on VDD: about 4.8 pF at the amplifier's output (Stability) |
| release sensor | bandgap_su_sense (pair_nmos with its tail row) | nfet_01v8 4/2 um, 2 units a side: Vb on side A, Q2's emitter (ve2) on side B; 4 tail units on nbias, about 1 uA |
| sensor load | bandgap_su_load (mirror_pmos_cc) | pfet_01v8_lvt 1.35/20 um, 2 units on the start node (A) against 1 on the diode (B) |
| start pull-up | bandgap_su_pullup (mirror_pmos_cc) | one pfet_01v8 0.9/20 um unit from VBIASU to the start node, gate on VREF |
| start switch | bandgap_su_switch (pair_nmos) | nfet_01v8 1.5/20 um, 4 units from VBIASU to VSS, gates on the start node |
| start kick | bandgap_su_kick (mirror_pmos_cc) | one pfet_01v8_lvt 6/20 um unit, gate on the start node, drain, source and well on VDD: about 1 pF once inverted (Restart) |
| PTAT loop amplifier | bandgap_ptat_pair (pair_nmos with its tail row) | nfet_01v8 4/4 um, 2 units a side: Va on side A, vy (the top of R5) on side B; 2 tail units on nbias, about 0.25 uA |
| PTAT loop load | bandgap_ptat_load (mirror_pmos_cc) | pfet_01v8_lvt 1.35/20 um, 2 units a side, diode on the vy side |
| PTAT output mirror | bandgap_ptat_out (mirror_pmos_cc) | pfet_01v8_lvt 1.5/12 um, 2 units a branch: Y into vy (R5 into Q3), O out of the port IPTAT |

VBIASL is the tap between R4A and R4B (k I R4B, about 0.36 V), so the cascode bias comes from the core and takes no
current of its own.

The block's inner nets, which the benches probe as xdut.NET:

| net | what |
|---|---|
| va, vb | Q1's emitter with R1 (branch a); branch b with R2 and R3 |
| ve2, ve3 | Q2's emitters (the foot of R2); Q3's emitters (the foot of R5) |
| pa, pb, pc | the mirror's drains, the cascodes' sources |
| xm, tail, nbias | the amplifier's load diode, its pair's sources, its tail mirror's diode |
| su, sd, st | the start node, the release sensor's load diode, its tail |
| vy, gp, xp, tp | the PTAT loop: the top of R5 (held at Va), the output mirror's gates, its load diode, its pair's tail | The ports are VDD VSS VREF IPTAT VBIASU VBIASL, in that order (doc/views.md, Pins). IPTAT
sources the PTAT current into your load (a diode-connected NMOS in every bench).

## Start-up

The paper's start-up releases VBIASU at a level set by a device biased from VDD, which spreads 2.5 : 1 over
corners and VDD against the 1.9 : 1 window in which the amplifier sees more than 5 mV (review 2, R4). Here the
release is sensed from the core. The voltage across R2, Vb - ve2, is 0 while the
PNPs carry nothing (then Va = Vb for every current, the blind region of DR3) and dVBE (51 to 72 mV) once they run.
The sensor pair on Vb and ve2 has its tail on the amplifier's tail bias, so it runs only while the core does, and
its 2:1 load lets the start node fall only once Vb - ve2 exceeds n VT ln 2 (about 20 mV at -20 C, 28 mV at 85 C).
While the node is high the switch pulls VBIASU, the mirror gates, towards VSS. In the zero-current state VREF is at
0 V and VBIASU near VDD, so the pull-up (gate on VREF) holds the node high; once the core runs its VSG, VBIASU -
VREF, is about 0.2 V at tt, 1.8 V, and it is off. The kick, a PMOS gate capacitance from the start node to VDD,
lifts the node with every rise of the supply, whatever state a power-off left VBIASU and VREF in (Restart). There is
no precharge (R2).

Earlier start-ups, on the schematic (startup_1us unless named, signoff's models, 2026-12-25; runs not kept):

| tried | what it showed, and why it was left |
|---|---|
| switch 4 x 1.5/2 um, sensor tail 0.125 uA | the filter charged to 1.25 V, then a 1 MHz relaxation of loop and sensor at tt, 27 C, 1.8 V |
| switch 4 x 1.5/20 um | at 1.98 V the pull-up held the start node high: final Vref 832 to 897 mV (tt and ss, 27 and 85 C) |
| pull-up gate on pc (branch 3's cascode source), sensor tail 0.25 uA | pc floats at 0.6 to 0.8 V with no current, so cold starts were slow: 11 of 45 points over 50 us |
| the same, pfet_01v8_lvt pull-up | start node held high at ff and fs, 85 C, 1.98 V (final 910 and 995 mV) |
| pull-up from VDD, sensor tail 1 uA (signoff run at e475af3) | settle rows met, but the pull-up's current left the start node at 0.35 V at fs, 85 C, 1.98 V, so the switch leaked (line_regulation 7.6 mV/V) |
| today's pull-up, filter 25 units (20 pF) | the 1 ms ramp's cold starts took 55.5 to 56.9 us at -20 C, 1.62 V (tt, ss, sf), over the 50 us limit |
| the same, 16 units (13 pF; run at 6dd62d1) | settle rows met; the noise study raised the filter (Noise) |
| the same, 20 units (16 pF; the design of 4cc3f94) | met on the schematic; on the extracted netlist settle_ramp_1ms_rc 60.47 us at sf_rc_high, -20 C, 1.62 V (`.ci/run` of d7e1672): the study below |

### The filter's settling study

The extracted netlist of the `.ci/run` of d7e1672 at sf_rc_high, -20 C, 1.62 V, filter units taken out by hand, run
with that commit's start-up decks (before the step grid of Settling):

| filter units | settle_ramp_1ms (us) | settle_ramp_1us (us) |
|---|---|---|
| 20 | 60.47 | 42.37 |
| 14 | 44.32 | |
| 12 | 38.92 | 30.41 |
| 10 | 33.42 | |
| 8 | 27.91 | |
| 6 | 22.14 | |

Settling follows R4 C nearly in proportion, so the block took 12 units: about 6 us under the 45 us that the settle
rows' margin asks there. The noise row, out of reach in any case (Noise), gives up the low-pass from about 26 to 43
kHz. When VBIASL moved to 360 mV (The stretch rows), noise's worst point rose from 275.22 to 275.81 uVrms, so the
units grew to 22 x 20 um (10 % more capacitance): 270.66 uVrms at sf, 85 C, 1.98 V and settle_ramp_1ms_rc 40.66 us
at sf_rc_high, -20 C, 1.62 V on the extracted netlist (`signoff sim` on the tree of 0e39c34, 2026-12-26). Fourteen
units of 20 x 20 um gave 267.36 uVrms and 42.80 us. The units grow in x: a field 4 um taller moved the routing tracks
over it into the amplifier's shelf, and both DRC decks found metal3 spacing errors there (the layout of 0457ca0).

### With the amplifier's offset forced

`PYTHONPATH=. python3 benches/bandgap/startup_offset.py 8 BENCH` puts +5 mV and -5 mV in series with the pair's Vb
input of the schematic and runs BENCH (startup_1ms unless named; startup_1us, restart_1us with toff 5 us, or
restart_1ms) at every corner, -20 / 27 / 85 C and 1.62 / 1.8 / 1.98 V: 90 runs (C2, DR3, R4). +5 mV means the pair
sees Vb + 5 mV, so the loop holds Va 5 mV above Vb. The script writes one folder a run under
build/startup_offset/BENCH and exits 1 when a run did not start (settle_us of 200 us, or no figure).

With the kick (the design of 20afbda, signoff's models, 2026-12-27, 8 at a time) all 90 runs of each bench started:

| bench | wall | longest settle, +5 mV | longest settle, -5 mV | final Vref, +5 / -5 mV |
|---|---|---|---|---|
| startup_1ms | 10.2 min | 22.38 us (fs, 85 C, 1.98 V) | 21.63 us (fs, 85 C, 1.98 V) | 704.2 to 707.5 / 770.9 to 774.3 mV |
| restart_1us | 9.1 min | 24.25 us (ss, -20 C, 1.62 V) | 24.77 us (ss, -20 C, 1.62 V) | the same |

Before the kick, on the design of 5e44dc9 (12-unit filter, R4 of 66 segments, the step grid; signoff's models, 2026-12-26, 4 at
once beside other runs, 824 s wall, 52.3 core-minutes) all 90 started. The longest settle was 27.35 us (sf, -20 C,
1.62 V, -5 mV), 26.59 us with +5 mV. The final Vref was 704.2 to 707.5 mV with +5 mV and 770.9 to 774.3 mV with -5
mV, 6.11 times 5 mV either way. At c6a1c16 (20-unit filter) all 90 had started too.

### Restart

A supply that is switched off and back on is a start from zero current too, but not from the state the settle
rows hold. The restart benches (Benches) start the block, let it settle, drop the supply to 0 V in 1 us, hold it
off for toff and bring it back in 1 us (restart_1us) or 1 ms (restart_1ms), with nothing held. The settle rows'
benches hold VBIASL at VDD through the ramp, and VBIASL is the tap of R4, so the hold charges the filter towards VDD
through R4A (VREF reaches about 1.6 V by the end of a 1 ms ramp to 1.62 V, as the datasheet's start-up curve shows).
Those rows time a fall onto Vref from above; the restart benches time a rise from whatever a power-off leaves.

Without the kick the block was late, on the extracted netlist of 265857b (a first form of the restart benches with
the same supply and figure, signoff's models, 2026-12-27):

| point | restart_1us, toff 5 us | restart_1us, toff 20 us | restart_1ms, toff 5 us | restart_1ms, toff 20 us |
|---|---|---|---|---|
| tt, -20 C, 1.62 V | 93.1 us | 61.1 us | | |
| ss, -20 C, 1.62 V | 145.7 us | 84.0 us | 81.7 us | 69.9 us |
| sf, -20 C, 1.62 V | 124.1 us | | | |

The fall drags VBIASU below VSS through comp and the mirror gates, until junctions hold it near -0.47 V (ss,
-20 C). It recovers only to about -0.34 V in 5 us off, so the return lifts it to 1.19 V at 1.62 V, where a cold start
lands near VDD. VREF still holds about 0.19 V on the filter after 5 us off. The pull-up (source on VBIASU, gate on
VREF) then has about 1.0 V of VSG, near its threshold, and the start node stood at 0.17 V when the supply was back.
Worse, the switch that the node turns on pulls down VBIASU, the pull-up's own supply, so the node crept to about
0.5 V and stayed there while the core came up over some 100 us. A 1 ms return gives the same stall, since VBIASU
lags the slow supply by 0.4 to 0.6 V. The schematic shows less of it (ss, -20 C, 1.62 V: 37.9 and 26.1 us for toff
5 and 20 us), where VBIASU and the node land higher on the return (1.29 and 0.34 V).

The kick is a capacitor from the start node to VDD. Any rise of the supply lifts the node by the capacitor's share
of the step, whatever VBIASU and VREF hold, and a 1 ms ramp lifts it as well, since nothing drains the node while
the core is off. Once the core runs, the sensor holds the node near 0.15 V and the kick carries no current. Its
size trades the slow corners' start against the fast corners' overshoot, since a start node kicked high holds the
switch on until the sensor has discharged the kick too. Sizes tried on the extracted netlist of 265857b, each added
by hand as one device (restart_1us; overshoot is VREF's peak over its final value at the first start, no hold, and
after the return):

| kick | ss, -20 C, 1.62 V, toff 5 us | ss_rc_high, same point | ff, 85 C, 1.98 V: overshoot first / after return | fs, 85 C, 1.98 V: overshoot |
|---|---|---|---|---|
| none | 145.7 us | | 5.2 / 0.0 % | 13.2 / 0.0 % |
| 0.3 pF, ideal | 40.7 us | | 11.8 / 0.0 % | |
| 0.5 pF, ideal | 19.9 us | 23.3 us | 24.7 / 8.3 % | 28.7 / 7.3 % |
| 1 pF, ideal | 3.3 us | | 56.6 / 47.4 % | |
| lvt 6/12 um | 55.1 us | | | |
| lvt 6/16 um | 31.2 us | 34.7 us | 27.0 / 14.7 % | 31.7 / 15.1 % |
| lvt 6/20 um (the block's) | 24.2 us | 28.2 us | 35.8 / 26.4 % | 39.7 / 26.0 % |
| lvt 2 x 6/12 um | 21.4 us | | 43.6 / 36.8 % | 47.0 / 36.1 % |

A MOS kick gives less than its 0.98 pF of oxide: at VDD = 0 the node sits about 0.2 V below VSS and the
device is depleted, so it couples little until the supply has risen past its threshold. Halving the switch (two of
its four units) cut the unkicked ss point to 84.6 us but barely moved the overshoot with a kick (20.3 / 10.9 % at
ff with 0.5 pF). The block takes one 6/20 um unit, which leaves about 16 us of the 45 us settle margin at the
slowest restart point and puts VREF up to about 1.0 V for a few microseconds at the fast, hot corners. No
row bounds that overshoot; the datasheet states it. At ss_rc_high, -20 C, 1.62 V the settle time hardly depends on
the time off (6/20 um by hand): 26.5, 26.6, 27.1, 28.2, 29.1, 29.3, 29.3 and 29.0 us for toff 0, 1, 2, 5, 10, 20, 50
and 200 us, and the 1 ms return settles before its ramp ends.

`make restart` on the design of 20afbda (2026-12-27, signoff's extraction and models, eight at a time, 20 minutes
wall) ran restart_1us at every corner, -20 / 27 / 85 C, 1.62 / 1.8 / 1.98 V and toff 5 and 20 us (90 runs),
restart_1ms with toff 5 us at the same 45 points, and both with passives high at every process corner, -20 and 27 C,
1.62 V, toff 5 us (20 runs). Every run started and met 50 us:

| bench | runs | settle, greatest | overshoot after the return, greatest | overshoot in the first start, greatest |
|---|---|---|---|---|
| restart_1us | 90 | 23.89 us (ss, -20 C, 1.62 V, toff 20 us) | 28.4 % (fs, 85 C, 1.98 V, toff 20 us) | 40.7 % (fs, 85 C, 1.98 V) |
| restart_1ms | 45 | 0 us at every point | 0.07 % (sf, 1.62 V) | 40.7 % (fs, 85 C, 1.98 V) |
| restart_1us, passives high | 10 | 27.42 us (ss_rc_high, -20 C) | | |
| restart_1ms, passives high | 10 | 0 us at every point | | |

The settle time is greatest cold and at 1.62 V, at ss and sf, and after 20 us off rather than 5 at every such point
(ss: 23.89 against 23.38 us; ss_rc_high in the signoff run: 28.67 against 27.42 us), so the project's rows sit there;
the signoff run of 20afbda above also held restart_1us at toff 5 us and restart_1ms at every corner. The overshoot is
greatest hot and at 1.98 V, at fs and ff, where the settle time is under 20 us. The 1 ms return brings the block up during its
ramp, so VREF is inside its band when the ramp ends.

At ss, -20 C, 1.62 V, toff 5 us, with restart_1us's supply changed by hand in the deck on make restart's extraction,
a dip to 0.3, 0.5 or 0.9 V instead of 0 V settles in 22.4, 18.0 and 16.9 us, and a fall in 1 ms instead of 1 us in
17.9 us. No other point of these was run.

The kick also speeds the held starts of the settle rows, whose start node it lifts during the ramp:
settle_ramp_1ms_rc's worst point went from 40.66 us (sf_rc_high, -20 C) to 29.44 us (sf_rc_high, 27 C) (Figures on
the extracted netlist).

## PTAT output IPTAT

I = dVBE / R2 + VBE1 / R3 is not PTAT (DR11), so IPTAT comes from a second loop. Its pair on Va and vy drives the
output mirror, whose branch Y feeds vy at the top of R5 and whose branch O sources IPTAT. R5 runs from vy to Q3, 3
PNP units in the places Q2 leaves, centroid on Q1 (signed off alone as pnp_array_q3). The loop holds vy = Va, so

    I5 R5 = VBE1 - VBE3 = VT ln(k I1 n3 / I5),   I1 = VT ln(kN) / R2  (Q1 carries k I1, one unit; Q3 I5 in n3 units)

and with I5 = c I1, c (R5 / R2) ln(kN) = ln(k n3 / c): I5 is VT over a resistor of the string, c = 0.957 for R5 / R2
= 20 / 24, I5 R5 about 47 mV at 27 C, and IPTAT = I5 (1:1 mirror). The loop starts with the core, and an offset Vos
of its pair moves IPTAT by Vos / (I5 R5 + VT), about 1.4 % a mV.

On the schematic, signoff's libs.tech/combined models, VDD 1.8 V, 2026-12-25: iptat.sp in the schematic run of every
bench at 4cc3f94 (20-unit filter, R4 of 68 segments, before comp); ptat_step.sp by `signoff sim signoff/bandgap.toml
ptat_step --schematic` on the tree after 68081fa:

| corner | IPTAT at 27 C (uA) | at -20 C | at 85 C | iptat_tc_ppm (ppm/C) | iptat_ptat_err_pct (%) | ptat_step_na (nA) | ptat_undershoot_pct (%) |
|---|---|---|---|---|---|---|---|
| tt | 0.4278 | 0.3616 | 0.5104 | 3313.9 | -0.54 | 19.80 | 12.3 |
| ss | 0.4277 | 0.3615 | 0.5104 | 3315.6 | -0.49 | 19.80 | 12.2 |
| ff | 0.4278 | 0.3616 | 0.5103 | 3309.6 | -0.66 | 19.80 | 12.4 |
| sf | 0.4279 | 0.3616 | 0.5107 | 3318.1 | -0.43 | 19.82 | 12.6 |
| fs | 0.4274 | 0.3613 | 0.5093 | 3298.9 | -0.93 | 19.78 | 12.0 |

An ideal PTAT current gives 3332 ppm/C and 0 %. iptat.sp on the schematic of 2e0c610 (2026-12-27) gives the iptat
columns again, the coefficient to 0.1 ppm/C. signoff's models give res_xhigh_po no temperature coefficient
(own:res-xhigh-po-tc), so these show the VT part only. After a 20 nA step into vy the output settles 12 to 13 % past
its new value once, then stays. The hand check (tests/test_bandgap_iptat_psrr.py, tree of 4cc3f94): R2 on a replica
of the string is 134.10 kOhm at tt, 27 C, so c I1 = 0.4249 uA against 0.4278 uA simulated (+0.7 %; the test allows 5
%).

On the kit's sky130.lib.spice IPTAT is not PTAT: the string, R5 with it, falls about 14 % from -20 to 85 C, so
IPTAT rises about 42 % faster than PTAT. iptat.sp on the schematic of 2e0c610 through pigment_ring/sizing.py's
block check (the path make tc-kit-lib takes), 2026-12-27, VDD 1.8 V:

| corner | IPTAT at 27 C (uA) | at -20 C | at 85 C | iptat_tc_ppm (ppm/C) | iptat_ptat_err_pct (%) |
|---|---|---|---|---|---|
| tt | 0.4303 | 0.3393 | 0.5529 | 4726.8 | 42.12 |
| ss | 0.4301 | 0.3391 | 0.5527 | 4729.5 | 42.21 |
| ff | 0.4301 | 0.3391 | 0.5525 | 4724.3 | 42.06 |
| sf | 0.4310 | 0.3399 | 0.5537 | 4725.5 | 42.07 |
| fs | 0.4295 | 0.3386 | 0.5513 | 4715.1 | 41.84 |

At 1.62 and 1.98 V the coefficient lies within 1.5 ppm/C of these, 4714.0 to 4730.1 ppm/C over the 15 points. On
the extracted netlist of 2e0c610 at tt, 1.8 V (the model bench's runs of doc/views.md, On the kit's models) IPTAT is
0.3363, 0.4261 and 0.5469 uA at -20, 27 and 85 C, 4709.2 ppm/C, against 0.3581, 0.4236 and 0.5054 uA on signoff's
models.

## Sizing

You size the string with `make size` (`python -m pigment_ring size`, pigment_ring/sizing.py; DR1, review 2 N3). It
rounds R2 to an even count of at least 12 segments, sweeps the core with an ideal amplifier from -20 to 85 C on both
model sets, then simulates the block's schematic for each R1 count within 40 ppm/C on both sets (and one past each
end) and takes the count with the lowest worse box TC. R4 (= R4A + R4B) it takes from the block's simulated Vref: it
runs benches/bandgap/dc.sp on the schematic (tt, 27 C, 1.8 V, sky130.lib.spice) at equation (3)'s count for 750 mV,
scales that count in proportion to the simulated Vref, runs the result, and runs its neighbour towards 750 mV unless
it has run already; Vref rises with R4, so the count nearest 750 mV of the runs is the nearest of all (a tie: the
smaller). R4B stays nearest the VBIASL tap, and the string keeps its one odd count. A vref_mv that is missing, not a
number or outside the bench's 675 to 825 mV fails the run. It then prints the hand and simulated Vref of the counts
designs/bandgap.toml holds, and a line for each resistor whose count there differs from its choice. It writes its
counts into designs/bandgap.toml unless a simulated box TC at tt is above 20 ppm/C on either model set.

`python3 -m pigment_ring size --dry-run` on 2026-12-26 at commit 0457ca0 (VBIASL at 360 mV; the new notes under
doc/stretch/ not yet committed) printed in 4 min 22 s, beside a sign-off run (shortened):

- one segment 5.551 kOhm (tt, 27 C, sky130.lib.spice); R2 = VT ln(kN) / I1 = 132.3 kOhm for I1 = 0.45 uA, 23.84
  segments, rounded first to 24;
- zero-TC R1 from equation (3) on the core's `.dc temp` sweep: 107.74 segments on sky130.lib.spice, 109.97 on
  combined; box TC at tt, 1.8 V (ppm/C), hand / ideal-amplifier core / the block's schematic, each R1 with
  equation (3)'s R4:

| R1 | sky130.lib.spice | combined |
|---|---|---|
| 107 | 16.45 / 16.46 / 19.96 | 41.21 / 41.64 / 45.81 |
| 108 | 12.82 / 12.81 / 11.80 | 29.61 / 29.99 / 33.83 |
| 109 | 21.22 / 21.20 / 18.79 | 19.82 / 20.15 / 23.61 |
| 110 | 31.84 / 31.83 / 28.53 | 12.87 / 12.66 / 15.16 |
| 111 | 44.67 / 44.65 / 40.21 | 20.50 / 20.21 / 18.20 |

- chosen R1 109 (the lowest worse block TC of the two sets), R3 218;
- R4, Vref at tt, 27 C, 1.8 V, hand (equation 3) / the block's schematic on sky130.lib.spice: 68 = 36 + 32
  (equation 3's count) 759.80 / 763.12 mV; 66 = 34 + 32, 737.46 / 740.68 mV. R4 must be even, R1 being the
  string's odd count: it chose 66, 9.32 mV under 750 against 68's 13.12 over; R4B 32 puts the VBIASL tap at
  359 mV, nearest the 360 mV target;
- designs/bandgap.toml's counts (R1 109, R2 24, R3 218, R4A 34, R4B 32, R5 20): hand 737.46 mV, the block's
  schematic 740.68 mV on both model sets. They are its choice, so it printed no line of difference;
- **refused**: R1 109's simulated TC at tt, 21.20 ppm/C (core, sky130.lib.spice) and 23.61 (block, combined), is
  above the 20 ppm/C rule, so it writes nothing and exits 1. These TC figures are of R4 68, as ranked; R4 scales
  the core's Vref, not its TC. designs/bandgap.toml holds the counts by hand, saying so.

No count meets 20 ppm/C on both sets: they put the zero-TC R1 2.1 % apart, and the TC grows by about 10 ppm/C a
segment away from it, because under combined res_xhigh_po has no temperature coefficient (N3). This is the
own:sizing-script row of signoff/pending.

The segment is 3.75 um, half the first drawing's 7.5 um (R2 12, where one R1 count moves the ratio by 1.8 %), so
that a whole count sits between the two zero-TC points. `benches/bandgap/r1_study.py` on 61309df's design
(2026-12-25; every corner, 1.8 V, 1 C steps) gave the worst box TC, sky130.lib.spice / combined, in ppm/C: at 3.75
um R1 108 24.6 / 38.8, R1 109 35.3 / 28.3, R1 110 47.8 / 19.5; at 7.5 um R1 54 26.2 / 38.8. R1 55 at 7.5 um missed
tc_box at ss on the kit's library (50.0, make tc-kit-lib). You run the study as `PYTHONPATH=. python3
benches/bandgap/r1_study.py L R2,R1 [R2,R1 ...]` (for example `3.75 24,108 24,109 24,110`); it prints tc_ppm at each
corner for each candidate on both model sets, with R3 = 2 R1 and R4 split for 750 mV.

`make tc-kit-lib` (in every `.ci/run`, through make test) runs the temp bench on the schematic with the kit's
sky130.lib.spice, which gives res_xhigh_po its temperature coefficient, and fails above 40 ppm/C (the stand-in of
own:res-xhigh-po-tc); it passed in the `.ci/run` of 43b6238. In the `.ci/run` of ce68e9e (2026-12-25, the design of
6dd62d1: before the PTAT loop and comp, R4 of 68 segments), tc_ppm in ppm/C:

| corner | 1.62 V | 1.8 V | 1.98 V |
|---|---|---|---|
| tt | 18.49 | 18.79 | 18.84 |
| ss | 33.90 | 34.78 | 34.89 |
| ff | 12.64 | 12.07 | 11.70 |
| sf | 18.99 | 19.80 | 19.87 |
| fs | 16.96 | 17.29 | 17.40 |

dvbe_slope_err_pct was 1.39 to 1.53 %.

## Noise

`benches/bandgap/noise.sp` runs `.noise v(vref) vdd dec 10 10 100k` (0.07 % below dec 40 on the extracted netlist at
tt, 27 C, 1.8 V). ngspice leaves the kit's res_xhigh_po body silent (R1), so the bench gives R1, R2, R3, R4A, R4B
and R5 each a thermal generator: a current source of gain 1 / R0 on the voltage of a noise resistor R0^2 / Rk, Rk
read from a replica of the string at the point's corner and temperature. tests/test_bandgap_noise.py checks one
segment against sqrt(4kTR) (2 %), R4 with its filter against sqrt(kT/C) (5 %) and one PNP unit's 1/f density at 100
Hz (10 %).

### Budget by device

`benches/bandgap/noise_budget.py` sums ngspice's per-device noise in power by child (the sum within 1 % of
onoise_total). On the design before the study (commit 6b561d1, filter 16 units), 2026-12-25, in uVrms:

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

The start-up devices, the cascodes and the PTAT loop add under 1 uVrms each. At tt, 27 C the pair's thermal noise is
119.5 uVrms and its 1/f 108.0, the PNPs' 1/f 104.0, the mirror's thermal 79.0. Much of the total is white noise of
the amplifier (gm about 7 uS, gain about 6.3 to Vref) and the mirrors, filtered only by R4 C, so the row is out of
reach at every corner, not only at ss, -20 C as review 2 (R3) found with an ideal amplifier.

### The three attempts

These are the noise row's out_of_reach record: noise_budget.py on the tree of 6b561d1 with the `--set` named, the
other rows by `signoff sim signoff/bandgap.toml dc temp line startup_1ms --schematic` on a copy holding the same
settings, 2026-12-25. vn_uvrms in uVrms:

| attempt | setting | tt, 27 C | ss, -20 C | sf, 85 C, 1.98 V | cost; other rows |
|---|---|---|---|---|---|
| none | the design of 6b561d1 | 227.6 | 209.2 | 275.3 | supply 8.03 uA, settle 1 ms 38.3 us |
| (a) current split | amplifier tail 0.5 -> 1 uA (bandgap_amp_bias w 3 -> 6 um) | 209.5 | 194.6 | not run | the sensor's and PTAT tails (on nbias) double too, the supply about 9.8 uA at ff, 85 C, 1.98 V by count; with the sensor's tail held at 1 uA the dc .op at tt and sf, -20 C, 1.62 V landed at Vref 1.10 V, and the 1 ms ramp at tt, -20 C ended at 772 and 872 mV: rejected |
| (b) largest C | filter 16 -> 20 units, 13 -> 16 pF | 215.2 | 198.3 | 261.3 | +1,600 um2 of MIM plate; settle_ramp_1ms worst 38.3 -> 46.8 us (sf, -20 C, 1.62 V); dc, temp and line unchanged: kept |
| (c1) sizing: pair area | amplifier pair L 4 -> 8 um | 218.5 | 200.1 | 267.6 | binding rows met; lowest_supply 1.41 -> 1.51 V (stretch, missed); tail margin at fs, 85 C, 1.62 V 24 -> 8 mV (with b): rejected |
| (c2) sizing: mirror density | mirror and cascode 6/12 -> 3/20 um | 187.9 | 173.2 | not run | rows not run alone; with b, c1, the tail bias at 3/20 um and the sensor's L at 4 um (176.7 and 160.5 at tt and ss, -20 C): supply 15.0 uA, tc_box 584 ppm/C, line 149 mV/V, 1 us ramps not started at -20 C: rejected |
| (b) and (c1) | both | 205.5 | 188.7 | 252.8 | as c1 |

The study kept (b), the lowest-noise design that met every other binding row with the margins of Headroom; the
filter later went to 12 units for settling (Start-up). The limit stays 80 uVrms. Not tried: more amplifier current
once the release no longer depends on the tail bias, and source degeneration in the mirrors.

## Headroom

Without the paper's level shifter (DR8, review 2 N1 and R5) VBE1 - VGS(pair) + VDS,sat(pair) + VSG(MP1a) <= VDD
must hold with the lvt mirror's simulated VSG. The mirror row and the cascode share the rest: VDD = VDS(MP1a) +
VDS(MP1b) + VBE1 in branch a, VDS(MP3b) = V(pc) - Vref in branch 3. `signoff sim signoff/bandgap.toml headroom
--schematic` at commit af9b29b (the core before the start-up, whose devices sit outside this stack), 2026-12-25, in
mV (margins VDS - vdsat of one unit, BSIM4's vdsat; amp margin that of the pair):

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

The inequality holds everywhere, even at 1.5 V. At 1.62 V every device is saturated, MP3b and MP1a with thin margins
that a wider mirror unit would widen; at the first VBIASL tap (331 mV, R4A 38, R4B 30) MP3b was 40 mV into triode at
fs, 85 C. At 1.5 V MP1a leaves saturation at ss and sf, -20 C, yet Vref stays within 1 % down to 1.36 V (ss) and
1.41 V (sf) there, since the three mirror units leave saturation alike. The tail's least margin is at fs, 85 C, with
the wide pair of R5 (W/L 4 a unit).

VBIASL sets the split between the two thin margins: a lower tap lifts pc and the mirror row's drains away from
VDD's edge and takes the same from branch 3's cascode. The same bench on the tree of ab6048a (2026-12-26, the
block with its start-up and comp; the tap moved in designs/bandgap.toml), at 1.62 V, in mV:

| R4A, R4B (VBIASL) | MP1a margin, sf, -20 C | MP1a margin, sf, 85 C | MP3b margin, fs, 85 C | MP3b margin, ff, 85 C | psrr_1khz at sf, -20 C (schematic) |
|---|---|---|---|---|---|
| 30, 36 (405 mV) | 23 | 73 | 38 | | 50.6 dB |
| 34, 32 (360 mV), the design | 63 | 111 | 1 | 55 | 55.6 dB |
| 36, 30 (337 mV) | 82 | 130 | -18 | 36 | 57.5 dB |
| 40, 26 (292 mV) | 120 | 168 | -55 | -1 | 60.5 dB |

The design takes 360 mV, the lowest tap that keeps MP3b saturated at every corner at 1.62 V.

## Mismatch

`benches/bandgap/mismatch.sp` splits Vref's mismatch at each sample (DR9): the amplifier's offset as the loop holds
it, times the gain k R4 (1/R2 + 1/R3) (6.29 with R4 of 68 segments, 6.11 with 66); branch 3's current against k
times branch b's; the rest by difference (`benches/bandgap/mismatch_table.py`). tests/test_bandgap_block.py checks
the gain against 1 mV forced at the pair's input (within 15 %). On the extracted netlist signoff renumbers the
devices, so `benches/bandgap/mismatch_split.py` flattens the block and reads the branch currents from 0 V sources at
the cascode drains; on the schematic it gives mismatch.sp's figures (tests/test_bandgap_mismatch_split.py).

| source | sigma, % of Vref: extracted, R4 66 | schematic, af9b29b | budget (architecture section 2), % |
|---|---|---|---|
| amplifier offset (sigma 883 uV extracted, 754 uV schematic) | 0.724 | 0.627 | 0.56 |
| branch-3 / branch-b mirror ratio | 0.847 | 0.709 | 0.40 |
| the rest: resistor ratios and PNPs | 0.579 | 0.601 | 0.30 |
| Vref, all | 1.629 | 1.366 | 0.90 |

Extracted: `signoff sim signoff/bandgap.toml mismatch_split --corner tt --samples 40` at commit 15cb5e6 (2026-12-26,
104 s wall at -j 4, 4.1 core-minutes; mean Vref 743.14 mV), the same draws as the mismatch_sigma row. The same run on
the design of 0e39c34 (VBIASL at 360 mV, clean clone, 65 s wall at -j 8, 3.5 core-minutes) gives offset 0.610 %,
mirror ratio 0.841 %, the rest 0.546 % and Vref 1.470 %: the tap leaves the split as it was, within the spread of 40
draws (the device order, and so each device's draw, moved with the string's new counts). Schematic:
`signoff sim signoff/bandgap.toml mismatch --schematic --corner tt --samples 40` at af9b29b (the core before the
start-up, 2026-12-25; mean 761.01 mV). Every part is over its budget. The columns are different draws of different
designs; their offset and mirror parts lie 15 and 19 % apart, one to two standard errors (about 11 %) of a 40-sample
sigma. The lvt mirror cell alone has a ratio sigma of 0.527 % (doc/mirror_pmos_cc.md); larger mirror units and a
larger pair are the levers, against area.

### Monte Carlo on the extracted block (make mc)

`make mc` runs 500 samples of the dc bench on the extracted netlist at tt, 27 C, 1.8 V (signoff's fixed seed 0) and
`python -m pigment_ring mc`, which prints the mean, sigma and sigma/mean of Vref and the share inside 720..780 mV.
Vref sat at 764 mV, so R4A went from 32 to 30 segments (R4A keeps an even count: the folded string allows one odd
count, R1's). Both runs at -j 3 on the 8-core machine, 2026-12-26:

| design | nominal Vref (mV) | mean (mV) | sigma (mV) | sigma / mean | inside 720..780 mV | lowest, highest (mV) | run |
|---|---|---|---|---|---|---|---|
| R4 68 (tree of df60e54) | 764.14 | 764.715 | 10.313 | 1.349 % | 461 of 500 (92.2 %) | 733.05, 799.25 | 758 s wall, 28.5 core-minutes |
| R4 66 (tree of ac8d228) | 741.77 | 741.561 | 10.127 | 1.366 % | 490 of 500 (98.0 %) | 692.53, 789.94 | 659 s wall, 30.1 core-minutes |
| VBIASL at 360 mV, the 10.6 pF filter, the design (clean clone of 0e39c34, at -j 8) | 741.77 | 741.652 | 9.851 | 1.328 % | 496 of 500 (99.2 %) | 714.49, 770.40 | 201 s wall, 21.4 core-minutes |
| the kick, the design (tree of db0278f, the design of 20afbda, at -j 8, 2026-12-27) | 741.77 | 741.277 | 10.309 | 1.391 % | 498 of 500 (99.6 %) | 714.67, 772.41 | 6.0 minutes wall with make views and the extraction |

The mismatch_sigma row's 40 samples draw each device's mismatch in the netlist's device order, which R4's two fewer
segments changed: 1.274 % at R4 68 (`.ci/run` of d7e1672) and today's figure are two draws of what the 500 samples
put at 1.35 to 1.37 %. The kick adds a device, so it draws other samples again (1.318 % at 40, 1.391 % at 500).

## Layout

`make views` draws each child by its own primitive into its own cell (the kit's generator cells renamed CELL__NAME),
places each as an unrotated subcell at its floorplan point, routes the nets, labels the ports on metal4 and writes
the GDS, the .mag and the LEF (`make lef-view` copies it to views/bandgap.lef, which signoff's rebuilt check
compares). `make picture` draws build/pictures/bandgap.png.

### Floorplan

Shelves from the bottom, each a row of stacks or shared-ring groups centred on the block's centre line, 2 um apart
(n-well to n-well 1.27 um), the filter MIM on metal3/metal4 over the string (FLOORPLAN and OVER in the module).

| shelf | children (left to right; a stack bottom to top) | height |
|---|---|---|
| 0 | the resistor string, 3 rows, in its n-well, with the filter MIM (6 x 2 units, 143.2 x 42.0 um) over its middle | 60.9 um |
| 1 | ring_amp (amp_tail, amp_pair, ptat_pair), the PNP field in its own ring on the centre line, ring_start (su_switch, su_sense above it) | 34.5 um |
| 2 | ring_mirror (mirror, cascode, then comp, su_pullup and amp_bias stacked) | 24.3 um |
| 3 | ring_loads (amp_load under ptat_load, su_load under ptat_out) | 19.9 um |

The block is as wide as the string, and the stretch row area is missed: by `Bandgap.plan()` at commit 5de12c1 the
children's own boxes took 30,250 um2, 18,256 of it the string. The plan's budget (architecture section 2: string
about 6,000, total 20,000) assumed a string a third of this one, but each segment's two contact heads (2.08 um of
poly each) and each row's metal2 tracks take more room than its body. Longer segments would shrink it, at the price
of a new sizing.

### Shared rings

The MOS children have no rings of their own. Each sits 0.5 um from its neighbours in one shared ring (the p+ tap
rings ring_amp and ring_start on VSS, the n-well rings ring_mirror and ring_loads on VDD): a closed tap ring of the
ring primitives' shapes on a centre line 0.35 um outside its children's boxes, with its bottom metal1 side a pin.
The furthest reach from a tap is 14.62 um, in ring_amp. `check_floorplan` refuses a child within 0.3 um of its
ring's centre line, one reaching 15 um or more from its tap (latch-up), two children of a ring closer than 0.5 um, a
ring within 2 um of anything outside it, and a MOS child with its own ring inside a shared ring or without one
outside. `make check-geometry` finds each ring's tap band closed round its children's devices. Matched children keep
their dummies (`dummies` in designs/bandgap.toml): a dummy at each row end and a dummy row above and below in
mirror, cascode, amp_pair, amp_tail, amp_load, ptat_pair and ptat_load, a dummy at each end in su_sense, su_load and
ptat_out, none in comp, amp_bias, su_pullup and su_switch.

### The string's n-well

The string sits in an n-well tied to VSS by its own n+ tap ring (`ring = "nwell"`), with its bottom-left dummy drawn
5 nm below its row. Magic's extresist cuts a substrate tile holding device breakpoints along one axis and joins the
breakpoints at each coordinate. On the bare p-substrate the string shared three tiles with the rings above it, each
cut east-west: 151 substrate nodes, one a column. The n-well is a tile of its own, and the lowered dummy makes Magic
cut it north-south: 4 nodes. The extraction went from 10,295 wiring resistors to 8,774 (the named nets' capacitance
within 1 %, the block from 43,083 to 43,136 um2), and KLU's fill-in from 109,970 non-zeroes to 46,891: the start-up
bench at tt, 27 C, 1.8 V took about 21 core-seconds where it took about 28, and settled in 23.42 us where it settled
in 23.43 us (one run at a time, idle machine).

Earlier string layouts: its own p-tap ring took the shared-ring layout from 9,923 to 18,148 wiring resistors (the
working tree before 5de12c1); no ring (5de12c1 until 43b6238) gave the 151 nodes; an n-well without the lowered
dummy gave 10,004 VSS resistors and the same factorisation (18.9 s against 18.7 s).

### Routing

`pigment_ring/blocks/layout.py` gives each pin a metal3 column from a via stack up or down to the net's metal4
trunk, 0.3 um (plus 0.05) from other nets' metal, the children's metal3 and the MIM's field grown by 1.2 um, on the
free 0.9 um track nearest its pins' middle. So the block's wiring adds metal3 and metal4 only. VDD and VSS have 2 um
trunks. Va and Vb are routed first, on adjacent tracks; their pins are not mirror images, so their wiring is
compared by extraction.

### Sign-off of the layout

In the `.ci/run` of 43b6238 (2026-12-26): drc (Magic's full rules and the KLayout deck) no violation; lvs 665
devices and 6 ports match (bandgap_res 453 and 13); lef size 296.24 by 145.61 um; pex 5,110 fF and 8,774 resistors
of wiring. `make check-geometry` passes the block: its 17 children placed once and apart, each with its dummies and
centroids as alone, the 4 shared rings closed, no other device inside a child's box.

Wiring resistors by net: a ring round every child (layout of 9a96888, `signoff extract` at a5324cb), the shared
rings (`signoff run` on a clean clone of 5de12c1, 2026-12-25) and the string in its n-well (43b6238):

| net | 9a96888 | 5de12c1 | 43b6238 |
|---|---|---|---|
| VSS | 24,069 | 7,302 | 5,674 |
| VDD | 7,684 | 2,045 | 2,237 |
| every other net | 810 | 834 | 863 |
| all | 32,563 | 10,181 | 8,774 |

The shared rings left the wiring capacitance as it was (5,566 and 5,428 fF). In the extraction of 5de12c1 (`python
-m pigment_ring wiring`: C to every other net, R from the label to the furthest piece) va had 158.5 fF and 245.3
Ohm, vb 205.0 fF and 249.4 Ohm, VREF 905.4 fF and 133.5 Ohm, VBIASU 200.5 fF and 381.4 Ohm.

## Figures on the extracted netlist

`signoff run signoff/bandgap.toml` on the tree of commit 20afbda (2026-12-27: the kick, VBIASL at 360 mV, the filter
of 12 units of 22 x 20 um, R4 of 66 segments, the string in its n-well, the benches' walk): signoff's extraction with
parasitics rc (8,929 wiring resistors), signoff's libs.tech/combined models, every point each row names. The tt
column is at 27 C and 1.8 V (tc_box and dvbe_slope: tt, 1.8 V; line rows: tt, 27 C; psrr_1khz and the loop rows: tt,
27 C, 1.62 V). Every one of its 195 walked runs printed second_solutions = 0. The spec took 1,171 s and the faults
584 s on 8 cores with nothing else running.

| row | figure | tt | worst | where | limit | status |
|---|---|---|---|---|---|---|
| vref_typical | dc.vref_mv | 741.77 mV | 741.72 (741.81 the most) | tt, 27 C, 1.62 V | 720..780 mV | met |
| tc_box | temp.tc_ppm | 28.66 ppm/C | 34.57 (25.05 the least) | fs, 1.62 V | <= 40 | met |
| dvbe_slope | temp.dvbe_slope_err_pct | 1.444 % | 1.454 % | sf, 1.62 V | <= 5 % | met |
| line_regulation | line.reg_mv_per_v | 0.252 mV/V | 0.703 mV/V (0.206 the least) | fs, 85 C | <= 5 mV/V | met |
| supply_current | dc.idd_ua | 7.754 uA | 7.968 uA (7.487 the least) | ff, 85 C, 1.98 V | <= 10 uA | met |
| noise | noise.vn_uvrms | 225.61 uVrms | 270.67 (197.10 the least) | sf, 85 C, 1.98 V | <= 80 uVrms | missed at all 45 points (out of reach) |
| settle_ramp_1us | startup_1us.settle_us | 17.64 us | 22.31 us (4.15 the least) | fs, 85 C, 1.98 V | <= 50 us | met, all 45 points started |
| settle_ramp_1ms | startup_1ms.settle_us | 23.91 us | 25.04 us (21.17 the least) | fs, 85 C, 1.98 V | <= 50 us | met |
| settle_ramp_1us_rc | startup_1us.settle_us | | 21.82 us (18.01 the least) | ss_rc_high, -20 C, 1.62 V | <= 50 us | met |
| settle_ramp_1ms_rc | startup_1ms.settle_us | | 29.44 us (27.47 the least) | sf_rc_high, 27 C, 1.62 V | <= 50 us | met, 15.6 us under the 45 us of the settle margin |
| supply_current_rc | dc.idd_ua | | 9.304 uA (9.054 the least) | ff_rc_low, 85 C, 1.98 V | <= 10 uA | met |
| restart_1us | restart_1us.settle_us | | 23.89 us (18.37 the least) | ss, -20 C, 1.62 V, toff 20 us | <= 50 us | met (the project's row) |
| restart_1ms | restart_1ms.settle_us | | 0 us at all 5 points | -20 C, 1.62 V, toff 5 us | <= 50 us | met (the project's row) |
| restart_1us_rc | restart_1us.settle_us | | 28.67 us (24.44 the least) | ss_rc_high, -20 C, 1.62 V, toff 20 us | <= 50 us | met (the project's row) |
| restart_1ms_rc | restart_1ms.settle_us | | 0 us at both points | -20 C, 1.62 V, toff 5 us | <= 50 us | met (the project's row) |
| loop_pm_main | loop.pm_main_deg | 64.02 deg | 57.93 (69.34 the most) | sf, -20 C, 1.98 V | >= 45 deg | met |
| loop_gm_main | loop.gm_main_db | 13.68 dB | 12.32 (15.42 the most) | sf, -20 C, 1.98 V | >= 10 dB | met |
| loop_pm_ptat | loop.pm_ptat_deg | 54.22 deg | 51.32 (55.85 the most) | sf, -20 C, 1.62 V | >= 45 deg | met |
| loop_gm_ptat | loop.gm_ptat_db | 24.20 dB | 23.35 (25.19 the most) | sf, -20 C, 1.62 V | >= 10 dB | met |
| psrr_1khz (stretch) | ac.psrr_1khz_db | 56.50 dB | 53.01 dB (59.41 the most) | fs, 85 C, 1.98 V | >= 50 dB | met |
| lowest_supply (stretch) | line.vdd_min_v | 1.21 V | 1.38 V (1.15 the least) | sf, -20 C | <= 1.5 V | met |
| mismatch_sigma (stretch) | sigma / mean of dc.vref_mv | 1.318 % | | tt, 40 samples | <= 1 % | missed (The stretch rows) |
| area (stretch) | bandgap.area_um2 | | 43,136 um2 | | <= 30,000 | missed (The stretch rows) |

The kick adds a device to the block, so signoff's fixed seed draws other mismatch samples: the 40 samples give
1.318 % here against 1.470 % in the signoff run on a clean clone of 0e39c34 (2026-12-26), a new draw, not a better
design. The DC rows read within 0.01 % of that run at every worst point. In that run the settle rows' worst points were 25.75 us
(settle_ramp_1us, sf, -20 C, 1.62 V), 32.71 us (settle_ramp_1ms, the same point), 30.26 us and 40.66 us (the `_rc`
rows, sf_rc_high, -20 C, 1.62 V), and psrr_1khz 53.06 dB.

Before VBIASL moved, in the `.ci/run` of 43b6238 (the 9.6 pF filter, VBIASL at 405 mV), the worst points were:
psrr_1khz 49.03 dB at sf, -20 C, 1.62 V (missed), noise 275.22 uVrms, settle_ramp_1ms_rc 37.71 us, settle_ramp_1ms
30.53 us, settle_ramp_1us 25.06 us, settle_ramp_1us_rc 29.53 us, line_regulation 0.656 mV/V, tc_box 34.36 ppm/C and
lowest_supply 1.41 V; the other rows' worst points lay within 0.7 % of today's.

The loop rows are the project's own (Stability), the others the specification's. The `.ci/run` of d7e1672
(2026-12-25; 20-unit filter, R4 of 68 segments) missed settle_ramp_1ms_rc besides the rows missed today, and its
noise was 253.48 uVrms at the worst point: the 12-unit filter costs about 9 % there and leaves the low-pass near 43
kHz. The schematic run of every bench at 4cc3f94 (2026-12-25; 20-unit filter, R4 of 68, before comp) met every
binding row but noise (261.27 uVrms worst, sf, 85 C, 1.98 V); its table is not kept.

The benches' walk (Reaching each point) gives the same table. `signoff run signoff/bandgap.toml` on a clean clone
of commit 3f28892 (2026-12-26) read every figure within 0.1 % of the same run on ada5172, whose decks still solved
each point afresh, but for one: tc_box at sf, 1.8 V, where ada5172's temp run landed on a false point at 40 C
(Findings) and printed 1e6 ppm/C, and the walk reads 25.23 ppm/C. The status column is signoff's own: its spec
check judges every row and notes noise as unmet and recorded as out of reach (doc/noise/). signoff's faults check
caught r2_scaled_1p3 by tc_box (every point the failing 1e6 ppm/C: Vref leaves its window), startup_deleted by
settle_ramp_1ms (all 45 points 200 us) and q2_unit_dropped by lvs:bandgap (Xpnp/XQ2_1 count 5 in the schematic, 4
in the layout).

## The stretch rows

Three stretch rows missed at the `.ci/run` of 43b6238: mismatch_sigma (1.629 % at 40 samples, 1.366 % over make
mc's 500), psrr_1khz (49.03 dB at sf, -20 C, 1.62 V) and area (43,136 um2). Each lever and its price, from schematic
runs on the tree of ab6048a (2026-12-26; mismatch over 200 samples at tt, 27 C, 1.8 V; supply rejection and loop at
sf, -20 C and 85 C, 1.62 and 1.98 V) and the extracted runs named:

| row | lever | gain | price |
|---|---|---|---|
| psrr_1khz | VBIASL 405 to 360 mV (R4A 30 to 34, R4B 36 to 32; R4 and Vref unchanged) | 49.03 to 53.09 dB at sf, -20 C, 1.62 V, extracted | branch 3's cascode (MP3b) keeps 1 mV over its vdsat at fs, 85 C, 1.62 V (38 before); noise's worst point 275.22 to 275.81 uVrms, won back by a filter 10 % larger |
| psrr_1khz | comp 8 to 6 units | +1.1 dB, extracted | main loop gain margin 12.2 to 10.7 dB at sf, -20 C, 1.98 V |
| psrr_1khz | amplifier tail 1.5 times (amp_bias w 4.5 um) | +1.6 dB | gain margin -3.3 dB, +0.25 uA |
| mismatch_sigma | input pair 2 or 3 times the area | 1.436 to 1.376 % (2 times) | area; phase margin -8 deg |
| mismatch_sigma | mirrors 10/20 um with the pair at 16/4 um | 1.436 to 0.983 % | supply rejection back near 50 dB; the mirror ring over the 15 um latch-up reach; about +40 % mirror area |
| mismatch_sigma | mirrors 6/20 um with the pair at 24/4 um | 0.913 % | MP1a out of saturation at sf, 1.62 V, supply rejection 42.7 dB, gain margin 10.0 dB (schematic) |
| area | 7.5 um segments | string 18,065 to 11,295 um2 | block 45,678 um2 (the mirror shelf holds the width); R1's resolution costs tc_box |
| area | 7.5 um segments and a restacked floorplan | 38,127 um2 (undrawn) | a new sizing and routing; still over 30,000 |

The supply path: on the schematic at sf, -20 C, 1.62 V each child's VDD pin driven alone (superposition at 1 kHz)
gives the amplifier's load and tail bias together -52.1 dB at 111 deg, the mirror and comp together -58.7 dB at 21
deg and the rest -73.6 dB, summing to the bench's -50.6 dB, while the main loop still has 39.1 dB of gain at 1 kHz
(the loop bench, 41.8 dB at DC). At 10 Hz the first two cancel (-60.5 dB at 179 deg and -59.3 dB at 0 deg) to
-75.6 dB. With MP1a 23 mV over its vdsat the mirror's output resistance is low at that corner, and the cancellation
is lost as the loop's phase turns; with 63 mV the rejection at 1 kHz is 55.6 dB on the schematic.

The block takes the first lever alone: psrr_1khz is met at no cost in area or current, and every binding row keeps
its margin. Mismatch and area stay missed, each with three recorded attempts (doc/stretch/): every mismatch lever
that reaches 0.9 % gives back the supply rejection and area, and below about 0.9 % the mirror's ratio error is held
by the lvt models' 20.2 um length and the supply current (the bound in mismatch-mirror-overdrive.md); the area
needs the mirror family drawn in more than one row.

## Crossings

`make crossings` (benches/bandgap/crossings.toml: the block with the six process-and-passives corners the lock does
not name) at commit 15cb5e6, 2026-12-26, on the extracted netlist: the dc bench at every process corner with
typical, high and low passives, -20 / 27 / 85 C and 1.62 / 1.98 V (90 runs, 122 s wall at -j 4, 5.4 core-minutes
with the extraction), and the start-up benches at every process corner with passives high, -20 and 27 C, 1.62 V (20
runs). No point misses a row.

| passives | Vref (mV), least and most over the 5 corners, 3 temperatures, 2 supplies | supply current (uA), most | its point |
|---|---|---|---|
| typical | 738.48 .. 742.17 | 7.969 | ff, 85 C, 1.98 V |
| high | 738.68 .. 742.33 | 6.969 | ff_rc_high, 85 C, 1.98 V |
| low | 738.25 .. 742.03 | 9.305 | ff_rc_low, 85 C, 1.98 V |

Slow and cold (ss, -20 C, 1.62 V): Vref 741.93 mV, 7.519 uA; fast and hot at the low supply (ff, 85 C, 1.62 V):
739.20 mV, 7.964 uA. Passives low raise the current by about 17 % (R4 and R2 lower).

| passives high | settle_ramp_1us (us), -20 / 27 C | settle_ramp_1ms (us), -20 / 27 C |
|---|---|---|
| tt_rc_high | 27.48 / 25.63 | 35.79 / 33.99 |
| ss_rc_high | 28.30 / 26.32 | 36.53 / 34.86 |
| ff_rc_high | 26.77 / 24.89 | 35.11 / 33.02 |
| sf_rc_high | 29.53 / 27.29 | 37.70 / 35.83 |
| fs_rc_high | 25.86 / 23.76 | 34.03 / 31.59 |

sf and ss are the slowest, as the lock's `_rc` rows assume; every point is under the 45 us of the settle margin.

## Stability

### The compensation capacitor (comp)

The first extracted runs (the layout of b90e904, 2026-12-25, before comp) did not start cleanly at -20 C: at tt, -20
C, 1.8 V a limit cycle of about 3 us a period followed the start, with or without the wiring resistors, around an
operating point that was stable to a 10 mV step on VDD. 2 pF from VBIASU to VDD in a trial deck gave a clean start,
so the block draws comp, first of 4 units (about 2.4 pF in inversion); the loop bench set 8.

### The loop bench

`benches/bandgap/loop.py`, a command bench, measures each loop's return ratio by Tian's injection, T = (Tv Ti - 1) /
(Tv + Ti + 2), from two `.ac` runs (a 0 V source, then 1 A) at a probe put between the loop's node and the drains
that drive it: VBIASU for the main loop, gp for the PTAT loop. The phase margin is the least at any unity-gain
crossing, the gain margin at the first -180 degree crossing above the lowest unity-gain frequency (without one below
1 GHz, the least 1 / |T| above it); an operating point outside 675..825 mV prints 0. The rows loop_pm_* (45 degrees)
and loop_gm_* (10 dB) judge it at the five corners, -20 / 27 / 85 C and 1.62 / 1.98 V. tests/test_bandgap_loop.py
finds a two-sided loop's hand return ratio within 1e-4, where the voltage run alone is more than 10 % off.

The comp sizing, worst points (`signoff sim signoff/bandgap.toml loop`, 2026-12-25, on the tree of the commit that
added the bench; 4 units with units = [4]):

| netlist, comp | main PM (deg) | main GM (dB) | PTAT PM (deg) | PTAT GM (dB) |
|---|---|---|---|---|
| schematic, 4 units, 30 points | 57.67 (sf, -20 C, 1.98 V) | 12.20 (sf, -20 C, 1.62 V) | 55.61 (sf, -20 C, 1.62 V) | 22.16 |
| extracted, 4 units, sf at -20 C only | 44.74 (1.98 V) | 8.72 (1.98 V) | 50.39 (1.62 V) | 23.20 |
| extracted, 8 units, 30 points | 57.51 (sf, -20 C, 1.98 V) | 12.05 (sf, -20 C, 1.98 V) | 50.64 (sf, -20 C, 1.62 V) | 23.10 |

The extraction took 13 degrees and 3.5 dB off the main loop, so comp went from 4 to 8 units (the outline unchanged);
the main loop's unity-gain frequency fell from 235 to 167 kHz at that point.

The step check (tests/test_bandgap_loop.py, schematic, tt, 27 C, 1.8 V, tree of ac8d228, 2026-12-26): the bench
gives the main loop 70.71 degrees, and 1 mV stepped at the amplifier's Vb input moves V(va) - V(vb) by 1 mV with no
overshoot (0.000 %), where a second-order loop of 70.7 degrees gives 1.1 %. The test turns the overshoot into a
second-order margin (76.3 degrees for none) and asks the two within 10 degrees; 30, 45 and 60 degrees would show 41,
23 and 9 %.

## Benches

Each deck in benches/bandgap/ runs the block at the corner, temperature and VDD = {vdd} that signoff sets, VREF
unloaded, IPTAT into a diode-connected nfet_01v8 of 2/1 um, VBIASU and VBIASL open. You run one with `signoff sim
signoff/bandgap.toml BENCH` (add `--schematic` for the schematic). The full grid is every corner at -20 / 27 / 85 C
and 1.62 / 1.8 / 1.98 V. A bench prints its failing values unless Vref lies within 675..825 mV, and every bench that
starts from an operating point reaches it by the walk (Reaching each point), which fails the point on any net off the
rails.

| bench | prints | points | how |
|---|---|---|---|
| dc | vref_mv; idd_ua; wild | vref_typical: tt, 27 C, three VDD; supply_current: the full grid; supply_current_rc: ff_rc_low and fs_rc_low, 85 C, 1.98 V; mismatch_sigma: 40 samples at tt | the walk's last point; fails with 0 mV and 1000 uA |
| temp | tc_ppm = (max - min) / (mean x 105 C); dvbe_slope_err_pct = abs(slope / 198.4 uV/K - 1) x 100, the least-squares slope of V(va) - V(ve2); n, the points | tc_box, dvbe_slope: every corner, three VDD | the walk from 27 C to 85 C and to -20 C, every 5 C and 27 C; 198.4 uV/K = (k_B / q) ln 10; fails with 1e6 ppm/C and 1e3 % |
| line | reg_mv_per_v = (max - min of Vref, 1.62 to 1.98 V) / 0.36 V; vdd_min_v, the lowest VDD with Vref within 1 % of its 1.8 V value; n, the points | line_regulation, lowest_supply: every corner, three temperatures | the walk to the temperature at 1.98 V, then down in 10 mV steps until Vref leaves its 1 % band (at most to 1.00 V); fails with 1e3 mV/V and 10 V |
| noise | vn_uvrms; vn_1khz_nv (index 20 at dec 10); r4_kohm; wild | noise: the full grid | Noise; the default solver for .noise alone (ngspice refuses it under KLU); fails with 1e6 uVrms |
| ac | psrr_1khz_db, psrr_100khz_db: -20 log10 V(VREF) for 1 V of AC on VDD | psrr_1khz: every corner, three temperatures, 1.62 / 1.98 V | .ac dec 20 10 1meg from the walk's point; fails with 0 dB |
| psrr_tran | psrr_tran_db, ripple_uv | tt, 27 C, 1.8 V (tests/test_bandgap_iptat_psrr.py) | a 10 mV, 1 kHz sine on VDD over 3 ms; the ripple projected on 1 kHz over 1 to 3 ms. On the tree of 4cc3f94: 6.658 uV, 63.534 dB against ac's 63.537 dB (the test allows 1 dB) |
| iptat | iptat_ua at 27 C, iptat_m20_ua, iptat_85_ua; iptat_tc_ppm = (I(85 C) - I(-20 C)) / (I(27 C) x 105 C); iptat_ptat_err_pct = (slope x 300.15 K / I(27 C) - 1) x 100 | no row (DR11): every corner, three VDD | through a 0 V sense source; temp's walk; fails with 0 uA, 0 ppm/C and 1e3 % |
| ptat_step | ptat_step_na, the step at IPTAT; ptat_undershoot_pct, how far IPTAT swings past its new value, in % of the step | no row (DR11): every corner at 27 C, 1.8 V | 20 nA into vy at 10 us, to 30 us; fails with 0 nA and 1e3 % |
| startup_1us | settle_us (Settling); vref_final_mv | settle_ramp_1us: the full grid; settle_ramp_1us_rc: ss_rc_high and sf_rc_high at -20 / 27 C, 1.62 V | VDD ramped from 0 V in 1 us, every node from 0 V (uic); a bench switch ties VBIASU and VBIASL to VDD until the ramp ends, so the block's own start-up must leave the zero-current state; .tran to 200 us past the ramp on the step grid |
| startup_1ms | as startup_1us | settle_ramp_1ms, settle_ramp_1ms_rc: the points of the 1 us rows | as startup_1us with a 1 ms ramp |
| restart_1us | settle_us (Settling, from the return's end); overshoot_pct and cold_overshoot_pct, VREF's peak over its final value after the return and in the first start; vref_before_mv, vref_final_mv; vbu_min_v, vref_return_v, su_return_v | the project's rows at -20 C, 1.62 V: restart_1us at the five corners, toff 20 us; restart_1us_rc at ss_rc_high and sf_rc_high, toff 5 and 20 us; make restart: every point | VDD up in 1 us from 0 V (uic) with nothing held, down in 1 us at 100 us, off for toff, back in 1 us; the step grid after the return; 200 us unless VREF before the fall lies within 0.1 % of the final value |
| restart_1ms | as restart_1us | the project's rows at -20 C, 1.62 V, toff 5 us: restart_1ms at ss and sf, restart_1ms_rc at ss_rc_high and sf_rc_high; make restart: every point | as restart_1us with the supply back in 1 ms |
| headroom | the columns of Headroom, vref_mv, wild | no row | the walk's point; no failing value |
| mismatch | vref_mv; vos_uv = V(va) - V(vb); vos_part_pct; mirror_part_pct | no row: schematic, tt, 40 samples | the walk's point, a sample (Mismatch) |
| mismatch_split | as mismatch | no row: extracted, tt, 40 samples | a command bench (Mismatch) |

### Settling

settle_us is the time from the ramp's end until V(VREF) enters and stays within +-1 % of its final value, V(VREF)
200 us after the ramp's end, interpolated linearly between the last point outside and the next. If the final value
lies outside 675..825 mV (no start), or Vref enters only at the last point, the bench prints 200 us. The .control
block reads no parameters: if you change `.param tramp`, change the .tran line and t_ramp with it.

The start-up benches' step grid holds steps of up to 20 us while the biases are held, then puts breakpoints every 2
us for 80 us after the release (a PWL source VGRID into 1 kOhm). The study, on the extracted netlist of the
`.ci/run` of d7e1672 (20-unit filter), one run after another on a loaded machine:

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

The grid reads within 0.2 us of the fine grids, on the long side, where the old 1 ms deck read up to 0.38 us short.
Without the grid (largest step 20 us throughout) the 1 ms deck read 37.74 us, with ngspice's trtol at 1 or 2 38.43
and 38.22, all short. A block that settles later than 80 us after the release is judged on coarser steps, but misses
the row by far.

### Reaching each point

Every bench that starts from an operating point reaches it by a walk, the same on every extraction, and never
solves a point twice:

1. The anchor: a fresh `.op` at 27 C and the point's VDD from nodesets on all 21 nets of the block
   (benches/bandgap/start.inc, near the working point at tt).
2. Steps of at most 5 C to the point's temperature (the line bench then steps VDD in 10 mV). Each step sets every
   nodeset on the value predicted from the last two points, resets the circuit and solves it afresh (step.inc).
3. Each point is checked: every net within -0.1 V .. VDD + 0.1 V, Vref within 675..825 mV and within 10 mV of the
   point before (the line bench checks these two only from 1.62 to 1.98 V).
4. Where the bench's analysis solves its own operating point (noise, ac, loop, zout, model, ptat_step, headroom,
   mismatch), hand.inc sets the nodesets on the point reached, and same.inc checks that the analysis landed within
   1 mV of it on every net.

A failed check gives the bench's failing values, and `wild` counts it. `second_solutions`, printed by
benches/bandgap/solutions.py after each run, counts the solves that left Newton's method from their start for gmin
or source stepping (ngspice's notes in run.log); the aim is none.

You need the walk because signoff runs ngspice with `ngbehavior=hsa`, under which every point of a `.dc` sweep is
solved from ngspice's junction start, not from the point before, and a fresh `.op` lands on a false point now and
then. Magic splits the wiring differently on each extraction, so which point goes wrong changes from run to run.

- `rshunt=1e12` (0.76 pA at Vref): without it fresh operating points found vb at -3.6 kV (fs, 27 C, 1.8 V) and va at
  -1.6 MV, and a 1 ms ramp never started (ff, -20 C, 1.98 V). 1e14 was too weak.
- The kit's res_xhigh_po resistance factor 1.1228 - 0.1228 sqrt(1 + (1.304 |V| Efac)^2) passes zero near 26 V
  across one segment, so a node thrown far stays there. Every solve starts from nodesets on every net near its
  answer, so no first solve gets there.
- `method=gear` and `reltol=1e-4` in the start-up benches: under the trapezoidal rule and ngbehavior=hsa a 1 ms ramp
  (sf, 27 C, 1.98 V, before 6b561d1) jumped to va at -16 kV. With gear alone one offset run at 4cc3f94 threw vb to
  -3.57 kV; reltol 1e-4 mended it. The start-up benches start from 0 V with `uic`.
- KLU in every deck; the noise runs switch to the default solver for `.noise` alone, which ngspice refuses under KLU.
  Tight tolerances (Findings) in every deck but the start-up benches.
- signoff notes that resistors and capacitors were typical in every run (no corner sets res or cap).

## Bench times

Inside `signoff run signoff/bandgap.toml` on a clean clone of commit 3f28892 (2026-12-26, the walk; its last
minutes beside a second run) against the `.ci/run` of 43b6238 (the fresh `.op` decks), eight at a time, from each
run folder's files, in seconds of wall time a run (about its core time, one thread each):

| bench | runs | median | worst | sum | 43b6238: median, worst, sum |
|---|---|---|---|---|---|
| dc | 87 | 3.5 | 17 | 478 | 3, 4, 266 |
| temp | 15 | 15 | 19 | 240 | 15, 90, 416 |
| line | 15 | 51 | 59 | 752 | 85, 203, 1,379 |
| noise | 45 | 19 | 34 | 790 | 10, 11, 451 |
| ac | 30 | 12 | 24 | 344 | 4, 5, 127 |
| loop | 30 | 11 | 13 | 287 | 8, 9, 243 |
| model | 3 | 11 | 13 | 30 | 10, 12 |
| startup_1us | 49 | 17 | 26 | 829 | 20, 25, 985 |
| startup_1ms | 49 | 18 | 26 | 924 | 23, 29, 1,154 |

The restart benches, inside `signoff run signoff/bandgap.toml` on the tree of 20afbda (2026-12-27, eight at a time):

| bench | runs | median | worst | sum |
|---|---|---|---|---|
| restart_1us | 14 | 45 | 48 | 626 |
| restart_1ms | 7 | 51 | 57 | 358 |

Each runs about 300 us (restart_1us) or 1.3 ms (restart_1ms) of transient with the first start in it. In that run
the other benches took longer than in the table above (medians: dc 4.0, temp 27, line 89, noise 33, ac 15,
startup_1us 28 and startup_1ms 32 s), and the spec took 1,171 s, the faults 584 s. In the `.ci/run` of 7860a7f
(2026-12-27, niced beside the Pierce) restart_1us took 48.6 s (median of its 9 runs) and restart_1ms 55.9 s (median
of 4).

A walk to -20 or 85 C costs 10 or 12 solves of about half a second each (the reset and the nodesets), so the
benches at one point (dc, noise, ac, loop) grow, and temp and line, whose fresh solves fell into gmin stepping, get
shorter. The spec took 638 s against 680 s, the faults 307 s against 438 s, now with r2_scaled_1p3's 15 temp runs.

Earlier measurements, whose layouts and decks are gone:

| run | what it showed |
|---|---|
| each bench alone, extracted, tt, 27 C, 1.8 V: 9a96888 against the `.ci/run` of 4d7846f (2026-12-25) | noise went from 45.4 to 15.3 core-seconds (shared rings, dec 10); both start-up benches stayed over budget |
| the decks under signoff's `ngbehavior=hsa`, one at a time (`.ci/run` of c1cacbf, 2026-12-25), and by hand with and without it | 3.3 (dc) to 39.5 (line, the withdrawn deck) core-seconds; a lone kit PNP took 1,089 Newton iterations over a 99-point sweep with hsa, 207 without; the 1 ms start-up 1,888 iterations either way |
| the line bench under hsa, by hand | gmin stepping at 23 of 99 points, 317 s (16 s without hsa); tolerances, `itl2` and the solver did not change that |
| the line deck that stopped its sweep below the lowest supply (0684157 to 49b9386) | 1,200 s for 15 runs in the `.ci/run` of 9f85177 against 2,209 s in that of c1cacbf; withdrawn after the `.ci/run` of 49b9386, where it took its stop band from a false 1.8 V point at ss, -20 C and gave no value |
| the 1 ms start-up's factorisation with VSS nodes merged by hand (before the n-well) | merging the string's nodes cut it from 44.2 to 6.9 s; the string's 459 segments also took 7.9 ms of the 9.2 ms matrix load an iteration: the start-up benches cost what the string's segment count costs |
| inside the `.ci/run` of 9f85177 (2026-12-25) | start-up medians 51 and 55 s; the tests 109 s on eight workers against 282 s on one |
| the bandgap run inside the `.ci/run` of 4d7846f | spec 1352 s, faults 1197 s wall, most of it startup_deleted's dead-block runs |
| each deck alone on the schematic (4cc3f94 to c6a1c16, 2026-12-25) | 0.90 (dc) to 14.74 (startup_1ms) core-seconds; line 27.2 at 6dd62d1 |

## Findings

- The kit's lvt PMOS model bins stop at L = 20.2 um in signoff's model set (libs.tech/combined; sky130.lib.spice
  bins L up to 100 um), and a longer unit would draw, then fail in ngspice with 'could not find a valid modelname'.
  mirror_pmos_cc and pair_nmos now check W and L against every bin of the model files (mos_units.check_size:
  pfet_01v8_lvt L 0.35 to 20.2 um, nfet_01v8 L 0.15 to 20.2 um, W 0.42 to 100 um for both);
  tests/test_primitives.py::test_an_lvt_unit_longer_than_the_kits_model_bins_is_refused passes.
- signoff notes that resistors were typical in every run (no corner sets res): the rows see no resistor corner.
- Tight tolerances (`reltol=1e-6 vntol=1e-9 abstol=1e-14`) in every bench but the start-up benches: with ngspice's
  reltol of 1e-3 the core's solution moved by up to 0.7 mV from point to point.
- signoff applies a planted fault's patch to the committed tree, not to the working copy: a fault patch written
  against uncommitted changes does not apply (startup_deleted in the run on the working tree after b9df35d).
- The lock's noise row once held three sentences in out_of_reach, where signoff reads the paths of three records,
  and signoff's spec check stopped at the noise row with 'File name too long', judging no row after it and neither
  fault that needs a clean spec. The lock now names doc/noise/current-split.md, largest-capacitor.md and
  device-sizing.md, and signoff judges every row and runs every fault itself.
- A fresh `.op` under signoff's `ngbehavior=hsa` lands on a false point now and then, and which point depends on the
  extraction (Reaching each point). In signoff's run on a clean clone of ada5172 (2026-12-26) the temp run at sf,
  1.8 V solved 40 C onto a point with a net off the rails; its gmin retry and its sweep from 35 C landed there again,
  and it printed 1e6 ppm/C. The walk on the same extracted netlist reads 25.228 ppm/C with no second solution. That
  run's line bench fell into gmin stepping in 12 of its 15 runs, 29 times at sf, 85 C.

## Open

In signoff/pending: the noise row, out of reach (Noise and doc/noise/), and the stretch rows mismatch_sigma and area.

No row bounds Vref's overshoot at a start, up to 40.7 % in the first start at fs, 85 C, 1.98 V (Restart). A
supply that dips without reaching 0 V, and a slower fall, were run at one point only (Restart).

IPTAT on the kit's sky130.lib.spice is not PTAT: it rises about 42 % faster (PTAT output IPTAT), and no row bounds
its temperature coefficient. The schematic figures of ptat_step (PTAT output IPTAT), Sizing, Noise, Headroom and
Mismatch (its schematic column) predate comp, the 12-unit filter and R4 of 66 segments and were not rerun on today's
design, but for the offset runs (Start-up) and make tc-kit-lib's pass (Sizing). The line, temp, noise and loop
benches stay over their per-run budgets (Bench times).
