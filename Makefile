# ------------------------------------------------------------------------------
# Makefile : builds, tests and sign-off of nemora cells
# ------------------------------------------------------------------------------

PYTHON ?= python3
NEMORA  = $(PYTHON) -m nemora
CELL    = cosine

.PHONY: cosine install build netlist gds layout test signoff char fit-check mc bump sine size-cosine predict verify

# the main job on the default cell
cosine: install netlist layout signoff

install:
	$(PYTHON) -m pip install --quiet -e '.[test]'

# netlists and GDS from the design records, as every fault build needs them
build: netlist gds

netlist:
	$(NEMORA) netlist $(CELL)

gds:
	$(NEMORA) layout $(CELL) --no-check

# draw, then signoff's drc, lvs and pex
layout:
	$(NEMORA) layout $(CELL)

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
	$(NEMORA) size cosine --s-bump 0.5 --s-bias 0.48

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
	signoff run signoff/$(CELL).toml

# Monte Carlo score of the extracted cell at one corner, not a gate
CORNER ?= slow_cold
N      ?= 40
SEED   ?= 1001
JOBS   ?= $(shell nproc)

mc: gds
	signoff extract signoff/$(CELL).toml
	$(NEMORA) mc $(CELL) --corner $(CORNER) -n $(N) --seed $(SEED) -j $(JOBS)
