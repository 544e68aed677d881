# ------------------------------------------------------------------------------
# Makefile : builds, tests and sign-off of nemora cells
# ------------------------------------------------------------------------------

# The project's own Python is .venv, made with the system site packages so that
# KLayout's module stays in reach; a copy of the project without it (such as
# signoff's fault runs) falls back to python3 on PATH.
VENV   ?= .venv
PYTHON ?= $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
NEMORA  = $(PYTHON) -m nemora
CELL    = cosine
VIEWS   = build/views
PHASES  = install netlist layout views vacheck signoff

# signoff's benches and fault commands call python3, which is then the project's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: cosine install build netlist gds layout ringcheck views test signoff char fit-check mc bump sine size-cosine \
        predict verify extract vacheck datasheet

# The main job on the default cell: everything that the whole run reads, then the
# whole run. Each phase is a make of its own, so that it reads the environment
# that install made, and prints its wall time.
cosine:
	@for phase in $(PHASES); do \
	    start=$$(date +%s); \
	    $(MAKE) --no-print-directory $$phase || exit 1; \
	    echo "make $(CELL): $$phase took $$(( $$(date +%s) - start )) s"; \
	done

install:
	@echo "make install: $(VENV) with the system site packages, and nemora with its test packages in it"
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet -e '.[test]'

# netlists and GDS from the design records, as every fault build needs them
build: netlist gds

netlist:
	$(NEMORA) netlist $(CELL)

gds:
	$(NEMORA) layout $(CELL) --no-check

# draw, then signoff's drc, lvs and pex
layout:
	@echo "make layout: draws build/gds/nemora_$(CELL).gds, checks its guard ring, then signoff's drc, lvs and pex (under a minute)"
	$(NEMORA) layout $(CELL)

# draw, then the guard ring check alone
ringcheck: gds
	$(NEMORA) ringcheck $(CELL)

# every committed view written again under build/views, for signoff's rebuilt check
views: extract
	@echo "make views: the bump and the sine cell sized again, the cosine cell's views from its record, its LEF and Verilog-A model (about 6 minutes on two cores)"
	$(NEMORA) size bump --fwhm 0.25 --ib 100n --root $(VIEWS)
	$(NEMORA) size sine --fwhm 0.25 --ib 100n --root $(VIEWS)
	$(NEMORA) views cosine --root $(VIEWS)
	$(NEMORA) lef cosine --out $(VIEWS)/lef
	$(NEMORA) veriloga cosine --steps build/extracted/nemora_$(CELL).spice --out $(VIEWS)/veriloga

# the extracted netlist, then the Verilog-A model against it
extract: gds
	signoff extract signoff/$(CELL).toml

vacheck: extract
	$(NEMORA) vacheck $(CELL)

# the datasheet from the last whole signoff run
datasheet:
	$(NEMORA) datasheet $(CELL)

# device fits, written to tests/cases and committed
char:
	$(NEMORA) char --dev sg13_hv_nmos --corners tt,ss,ff
	$(NEMORA) char --dev sg13_hv_pmos --corners tt,ss,ff

# the bump, sized on the fits
bump:
	$(NEMORA) size bump --fwhm 0.25 --ib 100n

# the sine cell, sized for least layout area on its model, from the bump
sine:
	$(NEMORA) size sine --fwhm 0.25 --ib 100n

# the cosine cell, sized for least layout area on its model
size-cosine:
	$(NEMORA) size cosine --s-bump 0.5 --s-bias 0.48 --arrangements 'thin columns;thin columns, three pMOS rows;replica pair turned'

# the prediction check of every sized cell
predict:
	$(NEMORA) predict bump
	$(NEMORA) predict sine
	$(NEMORA) predict cosine

# the datasheet's benches at every corner and over its mismatch seeds, with CACE
verify: netlist
	$(NEMORA) verify $(CELL) -j $(JOBS)

fit-check:
	$(NEMORA) fitcheck --dev all

test:
	$(PYTHON) -m pytest -q

signoff:
	@echo "make signoff: the whole run of signoff/$(CELL).toml, with every planted fault (about 15 minutes on two cores); its report is build/signoff/$(CELL)/report.json"
	signoff run signoff/$(CELL).toml

# Monte Carlo score of the extracted cell at one corner, not a gate
CORNER ?= slow_cold
N      ?= 40
SEED   ?= 1001
JOBS   ?= $(shell nproc)

mc: gds
	signoff extract signoff/$(CELL).toml
	$(NEMORA) mc $(CELL) --corner $(CORNER) -n $(N) --seed $(SEED) -j $(JOBS)
