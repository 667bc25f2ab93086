# ---------------------------------------------------------------------------
# Makefile   Tables, sizing, netlists, layouts, tests and sign-off
# ---------------------------------------------------------------------------

VENV     := .venv
PYTHON   := $(VENV)/bin/python
FINSIZER := $(PYTHON) -m finsizer.cli
DESIGN   := designs/first_integrator.toml
SIZING   := build/sizing/first_integrator.json
CONFIG   := signoff/first_integrator.toml
LIMITS   := signoff/first_integrator.limits.toml
REPORT   := build/signoff/first_integrator/report.json
CELLS    := tgate_in tgate_ref
JOBS     ?=

.PHONY: all install tables sizing netlists layouts compare compare-corners full-forms doc test signoff clean
.DELETE_ON_ERROR:

all: layouts

# ---------------------------------------------------------------------------
# Python environment
# ---------------------------------------------------------------------------

install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

# ---------------------------------------------------------------------------
# Build steps
# ---------------------------------------------------------------------------

tables: build/tables/.done

build/tables/.done: $(VENV)/.installed finsizer/tables.py finsizer/ngspice.py signoff/first_integrator.limits.toml
	$(FINSIZER) tables
	touch $@

sizing: $(SIZING)

$(SIZING): build/tables/.done $(DESIGN) $(wildcard finsizer/sizing/*.py) finsizer/equations.py finsizer/lookup.py finsizer/tracking.py
	$(FINSIZER) size $(DESIGN)

netlists: build/spice/.done

build/spice/.done: $(SIZING) $(wildcard xschem/*.sch) finsizer/netlist.py
	$(FINSIZER) netlist
	touch $@

layouts: build/gds/.done

build/gds/.done: build/spice/.done $(SIZING) $(wildcard finsizer/layout/*.py finsizer/layout/*.tcl)
	$(FINSIZER) layout
	touch $@

# ---------------------------------------------------------------------------
# Agreement, tests and sign-off
# ---------------------------------------------------------------------------

# compare writes its stamp last, after every comparison has passed
COMPARE_INPUTS := build/gds/.done $(SIZING) $(CONFIG) $(LIMITS) signoff/pending $(DESIGN) \
                  $(wildcard benches/*.sp benches/*.py) $(wildcard finsizer/compare*.py) finsizer/corners.py \
                  finsizer/modulator.py finsizer/waveforms.py

compare: build/compare/.done

build/compare/.done: $(COMPARE_INPUTS) $(REPORT)
	$(FINSIZER) compare --extracted $(if $(JOBS),--jobs $(JOBS))

# The sign-off is run by make signoff or by CI before make test, never by compare.
$(REPORT):
	@echo "make: $@ is missing: run make signoff (signoff run $(CONFIG)) before make test" >&2
	@exit 1

# comparisons that are only reported, outside CI
compare-corners: build/compare/corners/.done

build/compare/corners/.done: $(COMPARE_INPUTS)
	$(FINSIZER) compare --corners $(if $(JOBS),--jobs $(JOBS))

# The full forms of the benches whose short forms the sign-off runs, at every
# corner, outside CI; their figures at the point of each bench are recorded in
# tests/cases/forms/full_forms.json, which make test holds the sign-off's
# short forms against. signoff sim exits 1 where a row is missed.
full-forms: all
	signoff sim $(CONFIG) sampler_sfdr clock_gen ota_settle -D form=full --samples 0 --out build/signoff/full \
	    $(if $(JOBS),-j $(JOBS)) || [ $$? -eq 1 ]
	$(PYTHON) -m finsizer.forms record build/signoff/full/spec

# plots of the datasheets, committed under doc/
doc: compare
	$(PYTHON) -c "from finsizer.lookup import plot_gmid; plot_gmid('build/tables', 'doc/gmid_tt.png')"
	cp build/compare/ron.png doc/tgate_ron.png
	cp build/compare/sfdr_spectra.png doc/sampling_branch_spectra.png
	cp build/compare/fc_ota_bode.png build/compare/fc_ota_gain.png build/compare/fc_ota_settled.png \
	   build/compare/fc_ota_loop.png doc/
	cp build/compare/clock_phases.png doc/clock_generator_phases.png
	cp build/compare/cmfb_startup.png doc/sc_cmfb_startup.png
	$(PYTHON) -c "from finsizer.layout.picture import layout_picture; \
	    layout_picture('build/gds/sampling_branch.gds', 'doc/sampling_branch_layout.png'); \
	    layout_picture('build/gds/fc_ota.gds', 'doc/fc_ota_layout.png'); \
	    layout_picture('build/gds/clock_generator.gds', 'doc/clock_generator_layout.png'); \
	    layout_picture('build/gds/sc_cmfb.gds', 'doc/sc_cmfb_layout.png')"

test: all compare
	$(PYTHON) -m pytest -q -rx

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
