# ==============================================================================
# Makefile: committed libraries and grids of ilex-ager
# ==============================================================================

CORNER  ?= tt_1v80_25C
JOBS    ?= $(shell nproc)
ILEX    ?= $(if $(wildcard .venv/bin/ilex-ager),.venv/bin/ilex-ager,ilex-ager)
PYTHON  ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python)

.PHONY: libraries grids figures test

# Committed per-cell files and their merge, on the committed grids
libraries:
	rm -rf build/$(CORNER)
	$(ILEX) char cells.toml --corner $(CORNER) -o build/$(CORNER) --jobs $(JOBS) \
		--grids src/ilex_ager/grids/$(CORNER).toml
	rm -rf libraries/$(CORNER)
	mkdir -p libraries/$(CORNER)
	cp build/$(CORNER)/*.lib libraries/$(CORNER)/
	$(ILEX) merge libraries/$(CORNER)/*.lib -o libraries/$(CORNER).lib

# Grid search, outside CI; rewrites the committed grids file of the corner
grids:
	$(ILEX) char cells.toml --corner $(CORNER) -o build/refine/$(CORNER) --refine --jobs $(JOBS) \
		--grids src/ilex_ager/grids/$(CORNER).toml

# Kit-error histograms of the sign-off reference CSV, of ebufn_4 alone and of the disable tables, labelled with the run
figures:
	$(if $(strip $(RUN)),,$(error RUN must name the run that made the reference CSV (make figures RUN="...")))
	$(PYTHON) -m ilex_ager.report.histograms build/signoff/ilex/models/reference.$(CORNER).csv \
		--corner $(CORNER) -o doc/figures --run "$(RUN)"
	$(PYTHON) -m ilex_ager.report.histograms build/signoff/ilex/models/reference.$(CORNER).csv \
		--corner $(CORNER) --cell sky130_fd_sc_hd__ebufn_4 -o doc/figures --run "$(RUN)"
	$(PYTHON) -m ilex_ager.report.disable libraries/$(CORNER)/sky130_fd_sc_hd__ebufn_4.lib \
		--corner $(CORNER) -o doc/figures --run "$(RUN)" \
		--reference build/signoff/ilex/models/reference.$(CORNER).csv

test:
	$(PYTHON) -m pytest -q
