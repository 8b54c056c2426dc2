# pigment-ring builds. Every target runs from the project's root.
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := primitives bandgap pierce
CELL ?= bandgap
JOBS ?= $(shell nproc)

.PHONY: lef-view views check-geometry signoff test bandgap size tc-kit-lib clean pending picture mc crossings restart veriloga datasheet pierce-system

# Empties build/{netlists,tcl,mag,gds}, renders every netlist and draws every cell of designs/*.toml with Magic.
views:
	$(PYTHON) -m pigment_ring views
	mkdir -p build/osdi
	openvaf views/bandgap.va -o build/osdi/bandgap.osdi

# The bandgap's hand-over LEF: copies build/lef/bandgap.lef (written by make views) to views/, to be committed;
# signoff's rebuilt check compares the two.
lef-view: views
	cp build/lef/bandgap.lef views/bandgap.lef

# signoff run on each configuration, the three at once: the Pierce's at its usual priority, since its start-up runs
# are the longest, the others niced into the cores it leaves. Each full report goes to build/signoff-NAME.out, then
# its last line is printed. A FAIL or ERROR verdict fails the target; OPEN (all that failed is pending) does not.
signoff:
	@mkdir -p build
	@for c in $(CONFIGS); do \
	  if [ $$c = pierce ]; then nice=""; else nice="nice -n 10"; fi; \
	  ( $$nice $(SIGNOFF) run signoff/$$c.toml -v > build/signoff-$$c.out 2>&1; echo $$? > build/signoff-$$c.rc ) & \
	done; wait; \
	status=0; for c in $(CONFIGS); do \
	  echo "== signoff run signoff/$$c.toml"; cat build/signoff-$$c.out; \
	  [ "$$(cat build/signoff-$$c.rc)" = 0 ] || status=1; \
	done; \
	echo "== verdicts"; for c in $(CONFIGS); do tail -n 1 build/signoff-$$c.out; done; exit $$status

pending:
	@echo "== signoff/pending (open items)"; cat signoff/pending

# The README's test command, and what .ci/run calls; the tests run on JOBS workers (pytest-xdist). tc-kit-lib runs
# beside the sign-off runs, each target's output printed whole when it ends.
test:
	$(PYTHON) -m pytest -q -n $(JOBS)
	$(MAKE) views
	$(MAKE) check-geometry
	$(MAKE) -j 2 --output-sync=target signoff tc-kit-lib
	$(MAKE) pending

# The bandgap's k and N sizing (pigment_ring/sizing.py): prints hand and simulated Vref and box TC on both model
# sets and writes the resistor counts into designs/bandgap.toml, or refuses (exit 1) above 20 ppm/C at tt.
size:
	$(PYTHON) -m pigment_ring size

# Stand-in of the tool: row own:res-xhigh-po-tc: the bandgap's temp bench on its schematic with the kit's
# sky130.lib.spice (res_xhigh_po with its TC) at every corner and VDD of tc_box; fails above 40 ppm/C.
tc-kit-lib:
	$(PYTHON) -m pigment_ring tc-kit-lib

# The main job: views, the sizing report (written nowhere; a refusal is printed, not fatal here), the bandgap's
# sign-off and its datasheet.
bandgap: views
	-$(PYTHON) -m pigment_ring size --dry-run
	$(SIGNOFF) run signoff/bandgap.toml -v
	$(MAKE) datasheet

# SAMPLES mismatch samples of the dc bench on the extracted bandgap at tt, 27 C, 1.8 V (signoff's fixed seed),
# then their mean, sigma and the share inside 720..780 mV. Not part of make test.
SAMPLES ?= 500
mc: views
	$(SIGNOFF) sim signoff/bandgap.toml dc --corner tt --samples $(SAMPLES) --at temp=27 --at vdd=1.8 --out build/mc -j $(JOBS)
	$(PYTHON) -m pigment_ring mc build/mc/spec/dc --samples $(SAMPLES)

# The crossing study: the dc bench on the extracted bandgap at every process corner with typical, high and low
# passives (benches/bandgap/crossings.toml), -20 / 27 / 85 C, 1.62 / 1.98 V; the start-up benches at every process
# corner with passives high, -20 / 27 C, 1.62 V. Not part of make test.
CROSSINGS := tt,ss,ff,sf,fs,tt_rc_high,ss_rc_high,ff_rc_high,sf_rc_high,fs_rc_high,tt_rc_low,ss_rc_low,ff_rc_low,sf_rc_low,fs_rc_low
crossings: views
	$(SIGNOFF) sim benches/bandgap/crossings.toml dc --corner $(CROSSINGS) --samples 0 --at temp=-20,27,85 --at vdd=1.62,1.98 --out build/crossings -j $(JOBS)
	$(SIGNOFF) sim benches/bandgap/crossings.toml startup_1us startup_1ms --corner tt_rc_high,ss_rc_high,ff_rc_high,sf_rc_high,fs_rc_high --samples 0 --at temp=-20,27 --at vdd=1.62 --out build/crossings-startup -j $(JOBS)

# The restart study: the restart benches on the extracted bandgap, the supply off for 5 or 20 us and back in 1 us,
# or off for 5 us and back in 1 ms, at every corner, -20 / 27 / 85 C and 1.62 / 1.8 / 1.98 V, then with passives
# high at every process corner, -20 / 27 C, 1.62 V. The project's restart rows name its worst points. Not part of
# make test.
restart: views
	$(SIGNOFF) sim signoff/bandgap.toml restart_1us --corner tt,ss,ff,sf,fs --samples 0 --at temp=-20,27,85 --at vdd=1.62,1.8,1.98 --at toff=5u,20u --out build/restart/1us -j $(JOBS)
	$(SIGNOFF) sim signoff/bandgap.toml restart_1ms --corner tt,ss,ff,sf,fs --samples 0 --at temp=-20,27,85 --at vdd=1.62,1.8,1.98 --at toff=5u --out build/restart/1ms -j $(JOBS)
	$(SIGNOFF) sim benches/bandgap/crossings.toml restart_1us restart_1ms --corner tt_rc_high,ss_rc_high,ff_rc_high,sf_rc_high,fs_rc_high --samples 0 --at temp=-20,27 --at vdd=1.62 --at toff=5u --out build/restart/rc -j $(JOBS)

# The bandgap's Verilog-A model (views/bandgap.va, committed) from the extracted block: the dc bench at tt over
# -20..85 C and 1.62..1.98 V, the iptat, noise, ac and zout benches at tt, 27 C, 1.8 V, and the sign-off run's
# spec/values.csv (make signoff first). Not part of make test. The point runs' sim exits non-zero because noise misses
# its row; the generator fails on any run whose figures are missing.
veriloga: views
	$(SIGNOFF) sim signoff/bandgap.toml dc --corner tt --samples 0 --at temp=-20,0,27,50,85 --at vdd=1.62,1.8,1.98 --out build/veriloga/dc -j $(JOBS)
	-$(SIGNOFF) sim signoff/bandgap.toml iptat noise ac zout --corner tt --samples 0 --at temp=27 --at vdd=1.8 --out build/veriloga/point -j $(JOBS)
	$(PYTHON) -m pigment_ring veriloga --runs build/veriloga --values build/signoff/bandgap/spec/values.csv --out views/bandgap.va

# The Pierce system run: osc.sp with the bandgap's schematic feeding IBIAS against the benches' PTAT source, at tt,
# 27 C, 1.8 V; fails when amp_vpp differs by more than 5 %. About 70 minutes on two cores. Not part of make test.
pierce-system:
	$(PYTHON) benches/pierce/system.py --out build/pierce-system

clean:
	rm -rf build

# Rings, dummies and centroids in each cell's GDS.
check-geometry:
	$(PYTHON) -m pigment_ring check-geometry build/gds

# A PNG of one cell's layout, build/pictures/$(CELL).png (1600 px wide), from build/gds/$(CELL).gds (make views first)
# in KLayout's standalone LayoutView with the kit's sky130A.lyp colours, every hierarchy level; plain python3 imports
# klayout.db and klayout.lay here, $PYTHON_EXE too. Not part of make test.
picture:
	$(PYTHON) -m pigment_ring picture $(CELL)

# The bandgap's datasheet, doc/datasheet/bandgap.md (generated; python -m pigment_ring datasheet): the layout picture,
# the iptat bench on the extracted block at every corner and VDD (it has no row), then the page from the sign-off run
# in build/signoff/bandgap, its curves, make mc's samples and make restart's runs (the page says when either was not
# run), and a copy of the run's tables in doc/datasheet/run/, committed with the page. Needs make views and the sign-off run first.
datasheet:
	mkdir -p doc/datasheet
	$(PYTHON) -m pigment_ring picture bandgap --width 1000 --out doc/datasheet/bandgap_layout.png
	$(SIGNOFF) sim signoff/bandgap.toml iptat --corner tt,ss,ff,sf,fs --samples 0 --at vdd=1.62,1.8,1.98 --out build/datasheet -j $(JOBS)
	$(PYTHON) -m pigment_ring datasheet --mc build/mc/spec/dc --iptat build/datasheet/spec/iptat --restart build/restart
	mkdir -p doc/datasheet/run
	cp build/signoff/bandgap/spec/values.csv build/signoff/bandgap/spec/table.md doc/datasheet/run/
