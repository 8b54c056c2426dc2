# views: the bandgap's xschem symbol

The bandgap reference (doc/bandgap.md) comes to your chip schematic as one xschem symbol, `views/bandgap.sym`: a
plain box titled `bandgap`, with the supplies on its left and the outputs and the test ports on its right. Its pins
are the ports of the block's subcircuit (`pigment_ring/templates/bandgap.spice.j2`), in the same order.

## Placing the block

1. Put the repository's root on xschem's library path, in your `xschemrc`:
   `append XSCHEM_LIBRARY_PATH :/path/to/pigment-ring`.
2. Insert the symbol `views/bandgap.sym`. A new instance is named `x1`.
3. Give the netlist the subcircuit. The symbol carries no schematic (`default_schematic=ignore`), so xschem writes
   only the instance line, `x1 VDD VSS VREF IPTAT VBIASU VBIASL bandgap` with your nets in place of the pin names.
   `make views` writes the subcircuit and its children to `build/netlists/bandgap.spice`; you `.include` it (for
   example from a `devices/code.sym` block) next to the kit's models.

## Pins

| pin | pinnumber | dir | what |
|---|---|---|---|
| VDD | 1 | inout | supply |
| VSS | 2 | inout | ground |
| VREF | 3 | out | the reference voltage |
| IPTAT | 4 | out | the PTAT current, sourced into your load to VSS (the benches use a diode-connected nfet_01v8) |
| VBIASU | 5 | inout, test | the amplifier's output: the gates of the mirrors |
| VBIASL | 6 | inout, test | the cascodes' gates: the tap between R4A and R4B |

## Test ports

A test port is a pin with `dir=inout` and `test=true` on its `B 5` box, drawn with a small "test" text beside
it. VBIASU and VBIASL are the core's own bias nodes, brought out so that you can probe them on a test chip. Leave
them open in a product, or route them only to a probe pad: whatever you hang on them loads the amplifier's output
or the resistor string.

## How the test checks the symbol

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
