# pigment-ring

A Python library of matched SKY130 (sky130A, 1.8 V devices) layout primitives, and the blocks built from them
for X-ray pixel test chips. Each primitive takes one parameter set and gives two views of it: a SPICE
subcircuit rendered from a Jinja2 template (`pigment_ring/templates/`) and a Magic 8.3 Tcl script that draws the
cell with Magic's sky130 device generators. Release 1 proves the library on the cascode-mirror current-mode
bandgap of *A CMOS Bandgap Reference Voltage Generator for a CMOS Active Pixel Sensor Imager* (Kim, Cho, Kim),
section 2, redrawn for sky130A, with a Pierce oscillator amplifier. `../shared/architecture.md` is the plan.

## Set-up on a fresh machine

    pip install -e '.[test]'     # jinja2, klayout (Python module), numpy, pytest, pytest-xdist
    make test                    # the tests, every view, signoff on all three configurations, the open items
    make bandgap                 # the main job: views, the sizing report, the bandgap's sign-off and its datasheet
    make datasheet               # doc/datasheet/bandgap.md and its plots from the last sign-off run
    make size                    # the bandgap's k and N sizing: writes the resistor counts, or refuses
    make tc-kit-lib              # the bandgap's TC on the kit's sky130.lib.spice (stand-in of own:res-xhigh-po-tc)
    make picture CELL=pnp_array  # a PNG of build/gds/CELL.gds in the kit's colours: build/pictures/CELL.png
    make lef-view                # copies the bandgap's LEF (written by make views) to views/, to be committed
    make mc                      # 500 mismatch samples of the extracted bandgap at tt: mean, sigma, 720..780 mV share
    make crossings               # the bandgap at every process corner with passives typical, high and low
    make restart                 # the bandgap started again after a short power-off, at every corner and point
    make veriloga                # views/bandgap.va, the Verilog-A model, from the extracted block's runs
    make pierce-system           # the Pierce amplifier fed by the bandgap against its benches' PTAT source

A new user gets the bandgap's datasheet from the first and third commands: on a clean clone of commit bd314b6
with an empty HOME (2026-12-26, the 8-core machine), `pip install -e '.[test]'` took 6.6 s and `make bandgap` 23.1
minutes wall, 123 core-minutes (views, the sizing report, the sign-off with its faults, the datasheet), and wrote
doc/datasheet/bandgap.md with its plots. Without make mc's samples the page says so and its histogram takes the
run's 40 samples. Its figures came within 0.07 % of the committed page's run at every point.

They need Magic 8.3, netgen, ngspice, KLayout, xschem, OpenVAF, the sky130A kit under `$PDK_ROOT`, and
**signoff**, the project's sign-off tool, on PATH. `.ci/run` checks them, installs the Python packages and runs `make test`.

## Sign-off

`signoff run signoff/NAME.toml` judges a configuration (primitives, bandgap, pierce): DRC in Magic and KLayout,
LVS with Magic and netgen against the template, extraction, the specification rows of the locked
`signoff/NAME.limits.toml` over corners and mismatch, and the planted faults. Its last line is the verdict, and
only a last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means all that failed stands in `signoff/pending`,
the one list of open items, which `make test` prints.

## What is built

| cell | what | state |
|---|---|---|
| mirror_pmos_cc | pfet_01v8 units in a common-centroid row (D B A B B A B D for A 2, B 4 units), dummy rows above and below, in an n-well ring | drc, lvs, pex and mirror_ratio (signed error, -1 to +1 %) pass in `signoff run signoff/primitives.toml`; stretch mirror_mismatch met: sigma 0.417 %, mean -+ 3 sigma -1.17 / +1.33 % at tt, 27 C, 1.8 V (bound +-1.5 %); runs of 2026-12-25 in doc/mirror_pmos_cc.md |
| mirror_pmos_cc_lvt | the same row of pfet_01v8_lvt units, the bandgap's mirror device (review 2, N1) | drc, lvs, pex and the project's row mirror_lvt_ratio (-1 to +1 %) pass; no mismatch row: 40 samples at tt give sigma 0.527 %, mean -+ 3 sigma -1.56 / +1.60 % (tt, 27 C, 1.8 V), over the bandgap's 0.4 % mirror budget; runs of 2026-12-25 in doc/mirror_pmos_cc.md |
| ring_nwell | closed n+ tap ring in n-well, licon, li, mcon and metal1 all round, port NW | drc and pex pass; lvs stays open on a `tool:` row of signoff/pending (signoff refuses a cell with no device) |
| pair_nmos | nfet_01v8 input pair, row D A B B A D, dummy rows above and below, in a p-tap ring | drc, lvs, pex and pair_balance pass |
| pair_nmos_grid | the pair's grid form: rows A B B A / B A A B over a tail row, metal3 straps between rows | drc, lvs and pex pass |
| ring_ptap | closed p+ tap ring, licon, li, mcon and metal1 all round, port SUB | drc and pex pass; lvs open on a `tool:` row, as ring_nwell |
| pnp_array | pnp_05v5_W3p40L3p40 units: Q1 at the centre of a 3 x 3 tile, 5 Q2 units round it (centroid on Q1), 3 + 16 dummies, in ring_pnp | drc, lvs, pex and pnp_dvbe_slope pass; faults q2_unit_dropped and pnp_ring_removed caught |
| pnp_array_q3 | the same field with a third group Q3 (3 units, emitter E3) in the tile's other places, centroid on Q1: the bandgap's PTAT loop | drc, lvs and pex pass |
| ring_pnp | the p+ tap ring round the PNP field, port C | drc and pex pass; lvs open on a `tool:` row, as ring_nwell |
| res_string | res_xhigh_po_1p41 segments (1.41 x 20 um), R1 4 and R3 8 interleaved about the centre, a dummy at each end, series joins on metal2, in a p-tap ring | drc, lvs, pex and res_ratio pass |
| res_string_folded | the string folded into 3 rows (rows = 3): each resistor split evenly over the outer rows, the rest in the middle row, every resistor's centroid at the centre; chunks joined by metal1 verticals in the right margin | drc and lvs pass (doc/res_string.md) |
| mim_array | cap_mim_m3_1 units (20 x 20 um), 2 x 2 active in a ring of 12 dummies, plates joined on metal3 and metal4 | drc, lvs, pex and mim_value pass |

The MOS primitives and the string also come without a ring of their own (`ring = false`, and for the MOS cells
`dummies = "rows"`, `"ends"` or `"none"`), to sit inside a block's shared ring (doc/mirror_pmos_cc.md,
doc/pair_nmos.md, doc/res_string.md).

`make check-geometry` (`python -m pigment_ring check-geometry build/gds`) checks in each GDS that the ring is
closed round every device (a block's shared rings round their children), that every dummy is in place and tied
off, and that matched groups share one centroid (at the unit grid's centre where the cell asks it); it runs in
`make test`.

Every primitive of the library is drawn; the rings' lvs rows and the project's own `tool:` rows stay open in
`signoff/pending`. The bandgap (`pigment_ring/blocks/bandgap.py`, `designs/bandgap.toml`) is made of the
primitives only: its core, its start-up (released by the voltage across R2, its start node kicked by each rise of
the supply), its MIM filter, its PTAT current output IPTAT and a compensation capacitor at the amplifier's output. `make views` draws it whole with Magic, every
child a subcell placed by the module's floorplan, the MOS children inside four shared guard rings, the nets
routed on metal3 and metal4 over the children, the filter MIM over the folded resistor string; `make picture`
draws its PNG. `signoff run signoff/bandgap.toml` passes its drc (Magic and KLayout), lvs, LEF and pex
(parasitics rc, 8,929 wiring resistors) and simulates every row on the extracted netlist: every binding row is
met at every point but noise, which is out of reach by analysis, and so are the project's restart rows, the block
started again after a short power-off (doc/bandgap.md, Restart). Its spec check judges every row: it prints the
noise row as unmet and recorded as out of reach, with its three records in `doc/noise/`: `current-split.md`,
`largest-capacitor.md` and `device-sizing.md`. The noise row, the stretch rows that miss
(mismatch_sigma, 1.318 % at 40 samples, and the area, 43,136 um2 against 30,000, each with three recorded attempts
in doc/stretch/; the signoff run of the tree of 20afbda, 2026-12-27), and those `tool:` rows stand in
`signoff/pending`; psrr_1khz is met since VBIASL moved to 360 mV. Its datasheet is `doc/datasheet/bandgap.md`; its hand-over views,
the xschem symbol `views/bandgap.sym`, the LEF `views/bandgap.lef` and the Verilog-A model `views/bandgap.va`, are
in `doc/views.md`. Figures and the runs that made them:
`doc/bandgap.md`, `doc/mirror_pmos_cc.md`, `doc/pair_nmos.md`, `doc/pnp_array.md`, `doc/res_string.md`,
`doc/mim_array.md`;
the review table of the plan's findings: `doc/design_review.rst`.

The Pierce amplifier (`pigment_ring/blocks/pierce.py`, `designs/pierce.toml`) drives a 4 MHz crystal, whose model
its benches hold (`benches/pierce/crystal.sp`): an NMOS gm stage, a cascoded PMOS source of 56 times the bandgap's
IPTAT through NMOS and PMOS mirrors, and a 2.07 MOhm Rf, every part a primitive. `make views` draws it; `signoff
run signoff/pierce.toml` passes its drc, lvs and pex (989 wiring resistors) and judges its rows on the extracted
netlist: oscillates is met at all 30 points (0.481 V at worst against 0.3 V), and the planted fault
pierce_gm_deleted fails it. Its stretch rows, their figures and its datasheet are in `doc/pierce.md`.

## Drawing your own cells

You draw a cell of your own from a parameter set; the library draws it with the kit's generators and gives its
netlist. For example a 1:4 mirror of 4/8 um pfet_01v8 units:

1. Add a file under designs/, say `designs/my_cells.toml`, with a table a cell. The keys are the fields of the
   primitive's class (here MirrorPmosCC in `pigment_ring/primitives/mirror_pmos_cc.py`); a value out of range is
   refused with the field, the value and the allowed range:

       [my_mirror]
       primitive = "mirror_pmos_cc"
       w = 4.0
       l = 8.0
       branches = ["A", "B"]
       units = [1, 4]

2. `make views` draws every cell of designs/*.toml: `build/gds/my_mirror.gds`, `build/netlists/my_mirror.spice`.
   `make check-geometry` checks its ring, dummies and centroid.
3. `make picture CELL=my_mirror` writes `build/pictures/my_mirror.png`.
4. A signoff configuration that lists it, `signoff/my_cells.toml`:

       kind = "analog"
       kit = "sky130"

       [library]
       cells = ["my_mirror"]
       layout = "build/gds/{cell}.gds"
       schematic = "build/netlists/{cell}.spice"
       parasitics = "c"

   `signoff run signoff/my_cells.toml --only drc,lvs,pex` gives DRC, LVS against the template and the extraction,
   and its last line `SIGNOFF PARTIAL`: the cell has no specification rows, and only a configuration that
   includes locked limits can be signed off.

On a clean clone of commit 30621e3 (2026-12-26, the 8-core machine, other jobs running), as above: `make views`
12.6 s wall (31 cells and the Verilog-A model), `make check-geometry` 6.5 s, `make picture CELL=my_mirror` 1.2 s,
the signoff run 9.0 s (drc, lvs and pex pass; 1,114.5 um2).

## Layout of the repository

    designs/      parameter sets (designs/primitives.toml, designs/bandgap.toml)
    pigment_ring/ primitives/, blocks/ (the bandgap; layout.py: floorplan checks, via stacks and the router),
                  templates/, checks/geometry.py, sizing.py (make size, make tc-kit-lib), magic.py (Tcl writing
                  and the batch runner), picture.py (make picture), wiring.py (a net's extracted R and C),
                  spice.py, designs.py, __main__.py
    benches/      ngspice decks and bench scripts (benches/primitives/, benches/bandgap/, benches/review/)
    signoff/      configurations, the locked limits copies, pending
    views/        committed hand-over views: bandgap.lef
    doc/          design notes, the review table
    tests/        pytest (tests marked magic run Magic)
    build/        everything generated (never committed)
