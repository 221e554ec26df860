# ----------------------------------------------------------------------------
# Makefile  Build, test and sign off every block
# ----------------------------------------------------------------------------

PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
CORES   := $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KITS    ?= sky130 sg13g2

# Two sign-off runs side by side on half the cores each from four cores up, else one at a time
ifeq ($(shell test $(CORES) -ge 4 && echo wide),wide)
  PARALLEL := 2
  JOBS     := $(shell expr $(CORES) / 2)
else
  PARALLEL := 1
  JOBS     := $(CORES)
endif

.PHONY: all venv layouts benches unit check-rings signoff test study crossings clean

all: layouts

# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

# goplin is installed in setuptools' compat editable mode, which appends the project root to sys.path
# through a .pth file. `python -m` puts the current folder ahead of it, so a fault copy runs its own
# modules, and a module missing from the copy fails to import where the default import-hook finder
# would take it from this checkout.
$(VENV)/done: pyproject.toml
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check --no-cache-dir --editable . --config-settings editable_mode=compat
	touch $@

venv: $(VENV)/done

# ----------------------------------------------------------------------------
# Layouts
# ----------------------------------------------------------------------------

layouts: venv
	$(PY) -m goplin.build

# Cells drawn under the logic rules tie their wells and substrate at the rails that they share with
# the next row, not in rings, so the guard-ring rule is not theirs.
UNRINGED := tiled_array sram_bitcell sram_array_8x8 shift_stage loader weight_store

# The guard-ring rule on every other built layout of the kits named
check-rings: layouts
	@set -e; for kit in $(KITS); do \
	  for gds in build/$$kit/gds/*.gds; do \
	    case " $(UNRINGED) " in *" $$(basename $$gds .gds) "*) echo "$$gds: tied at its rails, no guard-ring rule"; continue;; esac; \
	    echo "$$gds"; $(PY) rules/guard_ring.py $$gds --kit $$kit; \
	  done; \
	done

# ----------------------------------------------------------------------------
# Generated benches
# ----------------------------------------------------------------------------

# The array pattern deck, the weight-store load deck and their read schedules are committed; tests
# compare them with this output.
benches: venv
	$(PY) benches/weight_sram/make_pattern.py
	$(PY) benches/tab_row/make_load.py

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

unit: venv
	$(PY) -m pytest -q -p no:cacheprovider tests

signoff: layouts
	@test -n "$(CONFIGS)" || { echo "signoff: no configuration under signoff/"; exit 1; }
	@mkdir -p build/runs
	@status=0; \
	printf '%s\n' $(CONFIGS) | xargs -P $(PARALLEL) -I{} sh -c \
	  'name=$$(basename {} .toml); signoff run {} -j $(JOBS) > build/runs/$$name.out 2>&1; code=$$?; echo "$$name: exit $$code" >> build/runs/$$name.out; exit $$code' \
	  || status=1; \
	for config in $(CONFIGS); do cat build/runs/$$(basename $$config .toml).out; done; \
	echo; echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending | grep -v '^$$' || true; \
	exit $$status

test: unit check-rings signoff

# ----------------------------------------------------------------------------
# Sizing study
# ----------------------------------------------------------------------------

# The full study of one kit, run outside CI: make study STUDY_KIT=sky130
study: venv
	@test -n "$(STUDY_KIT)" || { echo "study: name the kit, as in make study STUDY_KIT=sky130"; exit 1; }
	$(PY) -m goplin.sizing.study --kit $(STUDY_KIT)

# The corner crossings of one kit on its extracted netlist and its schematic, run outside CI:
# make crossings CROSSINGS_KIT=sg13g2
crossings: layouts
	@test -n "$(CROSSINGS_KIT)" || { echo "crossings: name the kit, as in make crossings CROSSINGS_KIT=sg13g2"; exit 1; }
	signoff run signoff/tab_neuron_$(CROSSINGS_KIT).toml -j 3 --only drc,lvs,pex
	$(PY) -m goplin.sizing.crossings --kit $(CROSSINGS_KIT) \
	  --netlist build/signoff/tab_neuron_$(CROSSINGS_KIT)/netlists/tab_neuron.spice \
	  --netlist schematics/$(CROSSINGS_KIT)/tab_neuron.spice --report sizing/$(CROSSINGS_KIT)/crossings.md

clean:
	rm -rf build spec
