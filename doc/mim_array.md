# mim_array: design note and figures

The bandgap's filter capacitor across R4 (architecture section 2; design review DR10 puts it on metal3 and metal4
over the other blocks). Module `pigment_ring/primitives/mim_array.py`, template
`pigment_ring/templates/mim_array.spice.j2`, parameter set `designs/primitives.toml` [mim_array], bench
`benches/primitives/mim.sp`.

## What is drawn

- Units: sky130_fd_pr__cap_mim_m3_1 of w x l um (the kit's range 2 to 30 um, read from sky130A.tcl), each drawn
  by the kit's generator; nx x ny active units in dummy_rings rings of dummies. The signed-off cell: 2 x 2 active
  units of 20 x 20 um in one ring of 12 dummies (rows DDDD / DCCD / DCCD / DDDD).
- Units abut in x, so each row's metal3 bottom plates are one piece; rows stand 1.2 um apart between metal3 edges
  (a capm plate stays 1.4 um from the next row's metal3: capm.11 asks 1.34 um to unrelated metal3). Metal3
  bridges at both ends of each row gap join the rows: CB.
- Metal4 rails between active rows (above the row where ny = 1) with 2 um stubs into the top-plate metal4 of the
  rows below and above: CT. Rails keep 0.41 um from the bottom-plate strips' ends.
- Dummies: top plate tied by metal4 to the unit's own bottom-plate strip, so both plates are on CB.
- Ports in order: CT (metal4), CB (metal3). The template lists every unit (top plate c0, bottom plate c1).

## Figures

Run: `signoff run signoff/primitives.toml -v` at commit 1b4dcf0, 2026-12-24 (extracted netlist, C only), tt. The
bench drives CT with 1 V of AC at 100 kHz and holds CB at 0 V through an ammeter, so it reads only the capacitance
between the plates, C = |Im I| / (2 pi f).

- Row mim_value (at most 5 %): met, 4.83 % at tt. Measured 3405.0 fF between the plates; hand value 3248.2 fF
  (4 units x 2.0 fF/um2 x (20 + 0.15)^2 um2: the kit's typical capacitance per area and its dw, sw_cap_mim_ca and
  sw_cap_mim_dw of the model set signoff simulates).
- Capacitance per um2 measured: 3405.0 fF over 4 x 400 um2 drawn = 2.128 fF/um2 (2.097 fF/um2 over the area with
  dw).
- Area: 7449.9 um2 (87.44 x 85.2 um, dummies included) for 3.4 pF.
- Wiring capacitance of the extracted array: 278.1 fF in all (signoff pex): 156.8 fF between CT and CB (4 x
  35.84 fF of the units themselves, below, and 13.4 fF of the array's wiring), 120.3 fF from CB and 1.0 fF from CT
  to the substrate.
- Geometry check: PASS mim_array: 12 dummies in place (each MIM unit found as a capm plate, its top plate's net
  through via3 on capm, its bottom plate's through metal3).

## A finding: Magic's extraction adds 4.4 % between the plates of the kit's own unit

One generator unit alone, flattened and extracted by Magic (ext2spice cthresh 0), carries a parasitic capacitor
between its two plates besides the device: 9.49 fF at 10 x 10 um, 35.84 fF at 20 x 20 um and 78.99 fF at 30 x 30
um, about 0.088 to 0.095 fF per um2 of plate, 4.4 to 4.6 % of the unit's model value. It scales with area, as
metal4-over-metal3 coupling counted through the capm plate would; the capm plate is joined to metal4, so no such
field exists on silicon, and the classic kit model (libs.tech/ngspice) gives the real edge term as its own
perimeter capacitance instead (0.19 fF/um, 15.2 fF at 20 x 20 um). The row's 5 % is thus met with 0.17 % to spare
after the array's own wiring, which was drawn for it: top-plate rails only between active rows, narrow stubs,
and no metal3 under metal4 of CT. Runs of 2026-12-24 (`signoff sim ... mim`) on earlier drawings: a metal3 sheet
under the whole field, a rail above every active row and stubs as wide as the plate gave 5.14 %; the same without
the sheet under the rails (rows 1.1 um apart) 4.99 %, but that drawing broke capm.11 (1.34 um from a plate to
unrelated metal3), so rows now stand 1.2 um apart. The finding stays listed in doc/design_review.rst (N4).

## Not done here

- MIM mismatch and the cap corners (res/cap high/low) are not run: the row asks tt only.
- The bandgap's filter value (tau = R4 C; doc/design_review.rst, C3, asks a larger C) waits for the bandgap.
