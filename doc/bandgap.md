# bandgap: design note and figures (schematic)

The cascode-mirror current-mode bandgap of *A CMOS Bandgap Reference Voltage Generator for a CMOS Active Pixel
Sensor Imager* (Kim, Cho, Kim), section 2, Fig. 1 and equations (1) to (3), redrawn for sky130A's 1.8 V devices
(architecture sections 2 and 5). Module `pigment_ring/blocks/bandgap.py`, template
`pigment_ring/templates/bandgap.spice.j2`, parameters `designs/bandgap.toml`, sign-off `signoff/bandgap.toml`,
benches `benches/bandgap/`. This note covers the core on its schematic. Not built yet, and listed in
signoff/pending: the start-up circuit, the MIM filter, the IPTAT output, the noise, ac and start-up benches, the
planted faults, the layout (so drc, lvs, pex and the LEF), and the views.

## Circuit

Vref = k I R4 = (VBE1 / R1 + VT k ln(kN) / R2) R4, k = 2, N = 5 (equation 3).

| role | cell (designs/bandgap.toml) | what |
|---|---|---|
| Q1, Q2 | bandgap_pnp (pnp_array) | kit PNP 3 x 3 tile: Q1 at the centre, five Q2 units and three dummies round it, one outer ring of dummies |
| R1, R2, R3 = k R1, R4 = R4A + R4B | bandgap_res (res_string) | res_xhigh_po, w 1.41 um, l 3.75 um segments: 109, 24, 218, 32 + 36, interleaved about the row's centre |
| MP1a, MP2a, MP3a | bandgap_mirror (mirror_pmos_cc) | pfet_01v8_lvt 6/12 um units 2 : 1 : 2, gates on VBIASU |
| MP1b, MP2b, MP3b | bandgap_cascode (mirror_pmos_cc, sources a branch) | the same units, gates on VBIASL |
| amplifier pair | bandgap_amp_pair (pair_nmos) | nfet_01v8 8/4 um, 2 units a side, Va and Vb straight on the gates (no level shifter, DR8) |
| amplifier load | bandgap_amp_load (mirror_pmos_cc) | pfet_01v8_lvt 1.35/20 um, 2 units a side, diode on the Vb side |
| amplifier tail | bandgap_amp_tail (pair_nmos) | an NMOS 1:1 mirror of 8/4 um units, side A the diode |
| tail bias | bandgap_amp_bias (mirror_pmos_cc) | one pfet_01v8_lvt 3/12 um unit on VBIASU into the tail diode |

VBIASL is the tap between R4A and R4B (k I R4B, about 0.40 V), so the cascode bias comes from the core and takes
no current of its own. Ports: VDD VSS VREF IPTAT VBIASU VBIASL (architecture section 5); IPTAT is joined to no
device yet.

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

`signoff run signoff/bandgap.toml` at commit 62a7868, 2026-12-25: the block's schematic (layout = ""), signoff's
libs.tech/combined models, every corner and point each row names. Verdict SIGNOFF OPEN (everything that failed
is in signoff/pending; the rows' layout items fail because no layout exists).

| row | figure | worst | where | limit | verdict |
|---|---|---|---|---|---|
| vref_typical | dc.vref_mv | 762.97 mV | tt, 27 C, 1.98 V (762.88 to 762.97 over VDD) | 720..780 mV | met on the schematic |
| tc_box | temp.tc_ppm | 28.87 ppm/C | fs, 1.62 V (20.23 to 28.87) | <= 40 | met on the schematic |
| dvbe_slope | temp.dvbe_slope_err_pct | 1.463 % | sf, 1.62 V | <= 5 % | met on the schematic |
| line_regulation | line.reg_mv_per_v | 0.484 mV/V | fs, 85 C (0.19 to 0.48) | <= 5 mV/V | met on the schematic |
| supply_current | dc.idd_ua | 6.11 uA | fs, -20 C, 1.62 V (6.04 to 6.11) | <= 10 uA | met on the schematic, no IPTAT output yet |
| mismatch_sigma (stretch) | sigma / mean of dc.vref_mv | 1.366 % | tt, 40 samples | <= 1 % | missed |
| lowest_supply (stretch) | line.vdd_min_v | 1.54 V | sf, 85 C | <= 1.5 V | missed: see below; 1.17 to 1.41 V at the other 14 points |

The same temp bench on the kit's sky130.lib.spice, which gives res_xhigh_po its temperature coefficient (stand-in
of the tool: row own:res-xhigh-po-tc; `make tc-kit-lib` at commit af9b29b, 2026-12-25, the same schematic as
62a7868), tc_ppm in ppm/C:

| corner | 1.62 V | 1.8 V | 1.98 V |
|---|---|---|---|
| tt | 18.97 | 19.19 | 19.24 |
| ss | 34.83 | 35.30 | 35.39 |
| ff | 12.82 | 12.11 | 11.93 |
| sf | 19.80 | 20.13 | 20.16 |
| fs | 17.18 | 17.62 | 17.76 |

Worst 35.39 ppm/C at ss, 1.98 V: met (40). dvbe_slope_err_pct 1.40 to 1.54 %.

The core without its start-up has a second, zero-current state. The dc, temp and line benches `.nodeset` the
inner nodes near the working point (saying so in their headers), and the operating check (Vref within 675..825
mV at every point used, DR5) turns a dead point into the failing value. A `.dc` sweep still falls into the dead
state at single points: in the line bench at sf, 85 C, at 1.53 V in 10 mV steps (hence lowest_supply 1.54 V) and,
in 20 mV steps at commit af9b29b, at 1.76 V, which failed line_regulation; the bench went back to 10 mV steps.
These are states of the circuit, not noise of the simulator; the start-up (next issue) is the cure, and the
lowest_supply and line figures are to be taken again once it exists. signoff also notes that the line bench's
operating point converged only by ngspice's transient fallback at some point.

## Headroom (DR8, review 2 N1 and R5)

The stack without the paper's level shifter: the amplifier's output (VBIASU) must sit at VDD - VSG(MP1a), above
its lowest level VBE1 - VGS(pair) + VDS,sat(pair): VBE1 - VGS(pair) + VDS,sat(pair) + VSG(MP1a) <= VDD, with
the simulated VSG of the lvt mirror (N1: never an assumed 0.75 V). The mirror row and the cascode share what is
left: VDD = VDS(MP1a) + VDS(MP1b) + VBE1 in branch a, VDS(MP3b) = V(pc) - Vref in branch 3. `benches/bandgap/
headroom.sp` by `signoff sim signoff/bandgap.toml headroom --schematic` at commit af9b29b (the same schematic as
62a7868), 2026-12-25, one `.op` a point, in mV:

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

`signoff sim signoff/bandgap.toml mismatch --schematic --corner tt --samples 40` at commit af9b29b, 2026-12-25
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

## Bench times

Measured on this 8-core machine, 2026-12-25, `/usr/bin/time` on one run's deck from the signoff run folder
(combined models, schematic): dc 0.99 s wall, 0.98 core-seconds; temp (5 C steps) 4.25 core-seconds; line (10 mV
steps) 21 to 32 core-seconds a run (the sweep's gmin stepping near the dead state), over the 15 s that
architecture section 9 gives the extracted line run. The whole `signoff run signoff/bandgap.toml` at 62a7868:
237.5 s wall, 10.7 core-minutes (631 s user + 12 s system). `make tc-kit-lib`: 65 s wall, 5.4 core-minutes.

## Findings

- The kit's lvt PMOS model bins stop at L = 20 um (sky130_fd_pr__pfet_01v8_lvt.pm3.spice: the longest bin has
  lmax = 20.0005 um), and nothing in the library refuses a longer L: mirror_pmos_cc validates L against the
  generator's minimum only, so L = 20.5 um would pass validation and fail in ngspice with 'could not find a valid
  modelname'. The amplifier load uses 20 um. Not yet covered by a test.
- signoff notes that resistors were typical in every run (no corner sets res): the rows see no resistor corner.
- Tight tolerances (`reltol=1e-6 vntol=1e-9 abstol=1e-14`) in every bench: with ngspice's reltol of 1e-3 the
  core's solution moved by up to 0.7 mV from point to point.
