# SAHEL make targets

CORNER ?= tt
CONFIG := signoff/sahel.toml
SIM := signoff sim $(CONFIG)
PYTHON ?= python3
BLOCK_BENCHES := tb_dcc tb_pfd tb_cp tb_lf tb_ldo tb_ring tb_div tb_fbbuf tb_obuf tb_lockwin tb_vcomp

SEED ?=

.PHONY: wires2x crossings parameters lockwin-deck loop loop-full model osc supply plant logic edge-noise match match-many match-split ring-noise isf-check test pytest signoff pending plots slice assembly $(BLOCK_BENCHES)

# command benches
loop:
	$(SIM) loop --corner $(CORNER)

loop-full:
	$(SIM) loop_full --corner $(CORNER)

# every bench that a row reads with doubled wire loads, outside CI; CORNERS="ss" for one
CORNERS ?= tt ss ff
WORKERS ?= 8
wires2x:
	rm -rf build/wires2x/shared
	SAHEL_SLOTS=$${SAHEL_SLOTS:-8} SAHEL_SLOT_DIR=$(CURDIR)/build/wires2x/slots \
	SAHEL_SHARE_DIR=$(CURDIR)/build/wires2x/shared \
	$(PYTHON) -m sahel.wires2x --corners $(CORNERS) --workers $(WORKERS)

# each block's shortest bench at the crossed corners, outside CI
crossings:
	$(PYTHON) -m sahel.crossings --workers $(WORKERS)

# the datasheet's parameter table from the values of a sign-off run; SOURCE names the run
VALUES ?= build/signoff/sahel/spec/values.csv
parameters:
	$(PYTHON) -m sahel.parameters --values $(VALUES) --source "$(SOURCE)"

model:
	$(SIM) model --corner $(CORNER)

osc:
	$(SIM) osc --corner $(CORNER)

supply:
	$(SIM) supply --corner $(CORNER)

edge-noise:
	$(SIM) edge_noise --corner $(CORNER)

# fixed seeds, or one with SEED=n
match:
	SAHEL_SEED=$(SEED) $(SIM) match --corner $(CORNER)

# 200 seeds at one corner for the tails, outside CI (ss is the worst corner)
match-many:
	$(SIM) match_many --corner $(CORNER)

# one seed with the ring's and the buffers' offsets apart
match-split:
	SAHEL_SEED=$(SEED) SAHEL_SPLIT=1 $(SIM) match --corner $(CORNER)

ring-noise:
	$(SIM) ring_noise --corner $(CORNER)

# outside CI, about two CPU-hours at tt
isf-check:
	$(SIM) isf_check --corner $(CORNER)

# 10 ns of the whole transistor deck, timed
slice:
	$(SIM) slice --corner $(CORNER)

# the logic joined to the macro by port names, every net listed
assembly:
	$(SIM) assembly

# plant parameters of the logic bench, written to benches/logic/plant_$(CORNER).json
plant:
	$(SIM) plant --corner $(CORNER)

# logic bench around the plant, and the reset test
logic:
	$(SIM) logic

# block testbenches
$(BLOCK_BENCHES):
	$(SIM) $@ --corner $(CORNER)

plots:
	$(PYTHON) doc/plots.py

# the lock-window deck is generated
lockwin-deck:
	$(PYTHON) benches/make_tb_lockwin.py

# checks
pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# The tests run beside sign-off, which takes about an hour and a half of eight cores
# where the tests take two minutes of one
test:
	$(MAKE) --no-print-directory -j2 pytest signoff
	@$(MAKE) --no-print-directory pending
