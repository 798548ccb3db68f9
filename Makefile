SHELL := bash
.SHELLFLAGS := -euo pipefail -c
.DELETE_ON_ERROR:
.DEFAULT_GOAL := all

ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set: it names the folder that holds the sky130A kit)
endif

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# stop on a sweep that does not read, so that no target is built from an empty list
CELLS := $(shell tclsh sweeps/cells.tcl)
ifneq ($(.SHELLSTATUS),0)
$(error sweeps/cells.tcl could not read the sweep (sweeps/primitives.tcl))
endif
ifeq ($(strip $(CELLS)),)
$(error the sweep (sweeps/primitives.tcl) lists no cell)
endif

DESIGNS := primitives bandgap

BUILT := $(foreach c,$(CELLS),build/mag/$(c).mag build/gds/$(c).gds build/spice/$(c).spice build/lef/$(c).lef)
LIBRARY := $(wildcard doric/*.tcl) sweeps/primitives.tcl sweeps/build.tcl blocks/bandgap/sizes.tcl

.PHONY: all primitives bandgap views test geomcheck pytest-geomcheck sizing study plots trim-extremes clean $(addprefix signoff-,$(DESIGNS))

all: geomcheck $(addprefix signoff-,$(DESIGNS))

primitives: $(BUILT)

# one magic run writes the four views of a cell; a view missing after the
# run is an error, since magic exits 0 after a tcl error unless build.tcl catches it
build/mag/%.mag build/gds/%.gds build/spice/%.spice build/lef/%.lef &: $(LIBRARY)
	@mkdir -p build/log
	@echo "magic: $*"
	@DORIC_CELL=$* $(MAGIC) sweeps/build.tcl >build/log/$*.log 2>&1 \
	  || { echo "magic failed on $*; the end of build/log/$*.log:" >&2; tail -n 20 build/log/$*.log >&2; exit 1; }
	@for f in build/mag/$*.mag build/gds/$*.gds build/spice/$*.spice build/lef/$*.lef; do \
	  test -s $$f || { echo "magic wrote no $$f" >&2; exit 1; }; done

# the bandgap's schematic, written from sizes.tcl; it lies in build/bandgap
# and not in build/spice, whose netlists the primitives' rebuilt item
# compares with views/spice while this target runs beside it under make -j2
bandgap: build/bandgap/bandgap.spice

build/bandgap/bandgap.spice: blocks/bandgap/schematic.tcl blocks/bandgap/sizes.tcl
	@mkdir -p build/bandgap
	tclsh blocks/bandgap/schematic.tcl blocks/bandgap/sizes.tcl >$@

# signoff gives each design its own folder, build/signoff/NAME
signoff-bandgap: bandgap

$(addprefix signoff-,$(DESIGNS)): signoff-%: primitives
	@mkdir -p build/log
	signoff run signoff/$*.toml 2>&1 | tee build/log/signoff-$*.log

# views/ is emptied first, so that a cell dropped from the sweep leaves it too
views: primitives
	@mkdir -p views/spice views/lef
	@rm -f views/spice/*.spice views/lef/*.lef
	@for c in $(CELLS); do \
	  cp build/spice/$$c.spice views/spice/$$c.spice; \
	  cp build/lef/$$c.lef views/lef/$$c.lef; done
	@echo "views: $(words $(CELLS)) cells copied to views/spice and views/lef"

test: primitives
	@mkdir -p build/test
	DORIC_MAGIC='$(MAGIC)' $(MAGIC) tests/run.tcl
	@$(MAKE) --no-print-directory pytest-geomcheck

# the python of the checker must carry klayout.db
define need_python
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set: it names the python that holds the klayout module" >&2; exit 1; }
	@$(PYTHON_EXE) -c 'import klayout.db' 2>/dev/null || { echo "$(PYTHON_EXE) has no klayout.db" >&2; exit 1; }
endef

# the geometry checker over the whole sweep
geomcheck: primitives
	$(need_python)
	@mkdir -p build/log
	$(PYTHON_EXE) tools/geomcheck/geomcheck.py sweeps/geometry.toml build/gds 2>&1 | tee build/log/geomcheck.log
	@grep -q '^rings_open ' build/log/geomcheck.log || { echo "the geometry checker printed no figures" >&2; exit 1; }

# pytest lives in build/pytest, put there by .ci/run
pytest-geomcheck:
	$(need_python)
	@mkdir -p build/log
	@test -d build/pytest/pytest || { echo "no pytest in build/pytest: $(PYTHON_EXE) -m pip install --no-cache-dir --target build/pytest pytest==9.2.0" >&2; exit 1; }
	PYTHONPATH=build/pytest $(PYTHON_EXE) -m pytest -q -p no:cacheprovider tests/geomcheck 2>&1 | tee build/log/pytest-geomcheck.log
	@grep -Eq '^[0-9]+ passed' build/log/pytest-geomcheck.log || { echo "pytest ran no case of tests/geomcheck" >&2; exit 1; }

# the bandgap's sizing study, outside all: it rewrites blocks/bandgap/sizes.tcl
sizing:
	tclsh sizing/size.tcl

# the study decks of the design review, with the rs = 0 lines of pd_rs0
# written at their marks; ngspice alone, not part of all
study:
	tclsh benches/study/run.tcl

# plots of doc/bandgap.md from the last signoff run of the bandgap; not part of all
plots:
	tclsh benches/bandgap/plots.tcl

# the trim bench at the sizing's two opposite extremes, each in
# build/trim/NAME; not part of all
TRIM_EXTREMES := r1low_r3high r1high_r3low

trim-extremes: $(addprefix trim-,$(TRIM_EXTREMES))

.PHONY: $(addprefix trim-,$(TRIM_EXTREMES))
$(addprefix trim-,$(TRIM_EXTREMES)): trim-%: bandgap
	@mkdir -p build/log
	tclsh benches/bandgap/trim.tcl -sizing $* 2>&1 | tee build/log/trim-$*.log

clean:
	rm -rf build
