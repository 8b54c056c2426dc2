# views: the bandgap's hand-over views

## The xschem symbol

The bandgap reference (doc/bandgap.md) comes to your chip schematic as one xschem symbol, `views/bandgap.sym`: a
plain box titled `bandgap`, with the supplies on its left and the outputs and the test ports on its right. Its pins
are the ports of the block's subcircuit (`pigment_ring/templates/bandgap.spice.j2`), in the same order.

### Placing the block

1. Put the repository's root on xschem's library path, in your `xschemrc`:
   `append XSCHEM_LIBRARY_PATH :/path/to/pigment-ring`.
2. Insert the symbol `views/bandgap.sym`. A new instance is named `x1`.
3. Give the netlist the subcircuit. The symbol carries no schematic (`default_schematic=ignore`), so xschem writes
   only the instance line, `x1 VDD VSS VREF IPTAT VBIASU VBIASL bandgap` with your nets in place of the pin names.
   `make views` writes the subcircuit and its children to `build/netlists/bandgap.spice`; you `.include` it (for
   example from a `devices/code.sym` block) next to the kit's models.

### Pins

| pin | pinnumber | dir | what |
|---|---|---|---|
| VDD | 1 | inout | supply |
| VSS | 2 | inout | ground |
| VREF | 3 | out | the reference voltage |
| IPTAT | 4 | out | the PTAT current, sourced into your load to VSS (the benches use a diode-connected nfet_01v8) |
| VBIASU | 5 | inout, test | the amplifier's output: the gates of the mirrors |
| VBIASL | 6 | inout, test | the cascodes' gates: the tap between R4A and R4B |

### Test ports

A test port is a pin with `dir=inout` and `test=true` on its `B 5` box, drawn with a small "test" text beside
it. VBIASU and VBIASL are the core's own bias nodes, brought out so that you can probe them on a test chip. Leave
them open in a product, or route them only to a probe pad: whatever you hang on them loads the amplifier's output
or the resistor string.

### How the test checks the symbol

`python3 -m pytest -q tests/test_bandgap_symbol.py` checks the symbol against the ports of the Bandgap in
`designs/bandgap.toml`:

| check | how |
|---|---|
| netlist | xschem netlists `tests/cases/bandgap_sym.sch` (the symbol on a VDD source, ground and a resistor on IPTAT) in a temporary folder; the line of `x1` must name `bandgap` with its nets in the template's port order |
| pins | the `B 5` lines of the symbol, in the order of `pinnumber`, must be the template's ports by name and order; `dir` and `test` as in the table above |
| file order | each pin's `pinnumber` must be its place among the `B 5` lines, since xschem 3.4.7 writes `@pinlist` in file order and ignores `pinnumber` |
| K block | `type=subcircuit`, `format="@name @pinlist @symname"`, `template="name=x1"`, `default_schematic=ignore` |
| refusals | a copy with a pin missing, a copy with VREF and IPTAT swapped, and a missing symbol file each fail with the pin or file named |
| tool | with xschem off PATH the netlist check fails, never skips |

The test runs xschem as

    xschem -n -s -q -x -o OUT --tcl 'set XSCHEM_LIBRARY_PATH "ROOT:$XSCHEM_SHAREDIR/xschem_library"' tests/cases/bandgap_sym.sch

with HOME and the working folder set to OUT, so that no `xschemrc` of yours changes the result; ROOT is the
repository's root.

## The Verilog-A model

`views/bandgap.va` is a behavioural model of the extracted bandgap for system simulation: a chip that holds the
block simulates it without its 665 transistors. It is written by `make veriloga` (`python -m pigment_ring
veriloga`, pigment_ring/veriloga.py), never by hand, and `make views` compiles it with OpenVAF into
`build/osdi/bandgap.osdi`. In ngspice you load it with `pre_osdi build/osdi/bandgap.osdi` (or `osdi` in your
`.spiceinit`) and place it as `.model bgmodel bandgap` and `N1 VDD VSS VREF IPTAT VBIASU VBIASL bgmodel`, the
pins in the symbol's order.

### What it models

| pin | model | from |
|---|---|---|
| VREF | a source v0 + v_t dT + v_t2 dT^2 + v_v dV + v_tv dT dV (dT from 27 C, dV from 1.8 V) behind rout, with cf to VSS | the dc bench at tt over -20, 0, 27, 50, 85 C and 1.62, 1.8, 1.98 V (a least-squares fit); rout and the pole from the zout bench |
| VREF noise | white and flicker noise currents into 1 Ohm with its own pole (cn), added to the source, then shaped by rout and cf | the noise bench's densities at 10 Hz, 1 kHz and 100 kHz (tt, 27 C, 1.8 V) |
| VDD to VREF | the source's dV terms and a capacitor cc from VDD to VREF, taken out of cf | cc from the ac bench's psrr_1khz at tt, 27 C, 1.8 V, less the static line term |
| VDD | idd0 + idd_t dT + idd_v dV, of which IPTAT is a share | the dc bench's supply current, as above |
| IPTAT | iptat0 + iptat_t dT, sourced from VDD into your load | the iptat bench at tt (27 C; -20 and 85 C for the slope) |
| VBIASU, VBIASL | held at their working values (VBIASU follows VDD) through 1 MOhm | the zout bench's operating point |

The file's header names the sign-off run's figures the model was written with (the worst of each row over its
corners and points, and Vref at tt, 27 C, 1.8 V), so you see the block's spread beside the model's typical
behaviour. The model has no corners, no mismatch and no start-up: it is the block at tt, settled.

### The model against the block

The generator's inputs: `signoff run signoff/bandgap.toml` on a clean clone of commit 0e39c34 (its
spec/values.csv) and the runs of `make veriloga` in the same clone (2026-12-26; the dc runs 15 points, the others
one each). Its fit holds Vref within 0.015 mV of the 15 dc points; rout 371.9 kOhm, the filter 12.29 pF with the
wiring (10.6 pF drawn), cc 0.511 pF, the noise pole 96.88 kHz. The model before it (commit 884df7d, from the
`.ci/run` of 03e5ce5) had the 9.6 pF filter: cf 11.40 pF, cc 0.549 pF.

A first form of the model drew the supply coupling as `I(VDD, VREF) <+ cc * ddt(V(VDD, VSS))`. Compiled by
OpenVAF and run in ngspice-45, that loaded VREF as if cf were cc smaller: the model alone, with 1 A of AC into
VREF, read 156.4 kOhm at 100 kHz where rout and cf give 146.5 kOhm, and 146.5 kOhm with that line taken out. The
model now draws cc as a capacitor from VDD to VREF and takes it out of cf, which gives the same PSRR without the
cross term.

`benches/bandgap/model.sp` runs the model and the extracted block side by side, each on its own supply and
diode load, and `benches/bandgap/model_post.py` prints each figure's distance. The project's own rows of
signoff/bandgap.toml hold them: model_vref (0.5 mV), model_supply_current and model_iptat (2 %) at -20, 27 and 85
C, and model_noise (10 %) and model_psrr (3 dB) at 27 C, all at tt and 1.8 V. `signoff sim signoff/bandgap.toml
model --corner tt --at temp=-20,27,85 --at vdd=1.8` on the tree of 884df7d (2026-12-26, about 60 s wall at -j 3
with the extraction):

| figure | -20 C | 27 C | 85 C | limit |
|---|---|---|---|---|
| Vref, block (mV) | 741.61 | 741.75 | 739.67 | |
| Vref, model minus block (mV) | 0.004 | 0.008 | 0.015 | 0.5 |
| supply current, block (uA) | 7.557 | 7.756 | 7.872 | |
| supply current, model against block | 0.41 % | 0.32 % | 0.46 % | 2 % |
| IPTAT, block (uA) | 0.3581 | 0.4236 | 0.5054 | |
| IPTAT, model against block | 0.11 % | 0.0001 % | 0.08 % | 2 % |
| noise at 1 kHz, block (nV/rtHz) | 1805.2 | 1823.7 | 1885.9 | |
| noise at 1 kHz, model against block | 2.5 % | 1.5 % | 1.9 % | 10 % (27 C) |
| noise at 10 Hz, block and model (nV/rtHz) | 14,653, 14,150 | 14,146, 14,150 | 13,802, 14,150 | |
| noise at 100 kHz, block and model (nV/rtHz) | 253.3, 295.8 | 275.1, 295.8 | 290.2, 295.8 | |
| PSRR at 1 kHz, block (dB) | 58.14 | 57.63 | 56.82 | |
| PSRR at 1 kHz, model minus block (dB) | 0.42 | 0.03 | 0.74 | 3 (27 C) |

The model follows the block as signoff's libs.tech/combined models simulate it, which give res_xhigh_po no
temperature coefficient, and the model_ rows compare the two on those models alone (On the kit's models).

The kit's resistor model has no thermal noise; the noise bench adds it with generators of its own (doc/bandgap.md,
Noise) and gives 1850.4 nV/rtHz at 1 kHz, which the model takes. model.sp runs the block without those
generators, so its block figure lacks the resistors' share: the 1.5 % at 27 C is that share, not the model's
error. At 100 kHz that share is larger (295.8 nV/rtHz in the noise bench, 275.1 here). The model's noise does not
follow temperature.

tests/test_veriloga.py checks the generator on made-up runs: the fit returns a hand polynomial, the noise and the
ripple coupling give back their densities and PSRR, the worst and typical figures are picked in either order of
the rows, a missing, garbled or short values.csv or run log fails with its field named, and the written model
compiles with OpenVAF and gives its Vref in ngspice at 27 and 85 C. OpenVAF here reports its version as
`OpenVAF-reloaded unknown`.

### On the kit's models

On the kit's sky130.lib.spice the string's resistors fall with temperature, and the model's IPTAT and supply current
over temperature do not follow the block's within the model_ rows: the block's rise faster. Its Vref, too, parts
from the model's by more than model_vref allows. The nine runs of model.sp at tt, -20, 27 and 85 C, 1.62, 1.8 and
1.98 V (`signoff sim signoff/bandgap.toml model` on the tree of 2e0c610, 2026-12-27), each deck run again with its
model lines replaced by `.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt`, at 1.8 V:

| figure | -20 C | 27 C | 85 C | row's limit |
|---|---|---|---|---|
| Vref, model minus block (mV) | +1.01 | -0.01 | -1.52 | 0.5 |
| supply current, block (uA) | 7.068 | 7.779 | 8.509 | |
| supply current, model against block | +7.31 % | -0.66 % | -7.08 % | 2 % |
| IPTAT, block (uA) | 0.3363 | 0.4261 | 0.5469 | |
| IPTAT, model against block | +6.38 % | -0.58 % | -7.67 % | 2 % |

At 1.62 and 1.98 V the distances lie within 0.1 mV and 0.1 % of these. On signoff's models the same nine runs gave
at most 0.013 mV, 0.48 % and 0.13 %.
