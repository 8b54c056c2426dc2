# pigment-ring builds (architecture section 7). Every target runs from the project's root.
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := primitives bandgap pierce

.PHONY: views check-geometry signoff test bandgap clean pending

# Empties build/{netlists,tcl,mag,gds}, renders every netlist and draws every cell of designs/*.toml with Magic.
views:
	$(PYTHON) -m pigment_ring views

# signoff run on each configuration; its full report goes to build/signoff-NAME.out and its last line is printed.
# A FAIL or ERROR verdict fails the target; OPEN (all that failed is pending) does not.
signoff:
	@mkdir -p build
	@status=0; for c in $(CONFIGS); do \
	  $(SIGNOFF) run signoff/$$c.toml -v > build/signoff-$$c.out 2>&1 || status=1; \
	  echo "== signoff run signoff/$$c.toml"; cat build/signoff-$$c.out; \
	done; \
	echo "== verdicts"; for c in $(CONFIGS); do tail -n 1 build/signoff-$$c.out; done; exit $$status

pending:
	@echo "== signoff/pending (open items)"; cat signoff/pending

# The README's test command, and what .ci/run calls.
test:
	$(PYTHON) -m pytest -q
	$(MAKE) views
	$(MAKE) check-geometry
	$(MAKE) signoff
	$(MAKE) pending

# The main job: views and the bandgap's sign-off (sizing report and datasheet are still pending rows).
bandgap: views
	$(SIGNOFF) run signoff/bandgap.toml -v

clean:
	rm -rf build

# Rings, dummies and centroids in each cell's GDS (architecture section 4).
check-geometry:
	$(PYTHON) -m pigment_ring check-geometry build/gds
