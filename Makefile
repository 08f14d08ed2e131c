# Lerix: build, benches and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/lerix.toml
JOBS ?= 8
CD ?= 10p

include mk/ctrl.mk
include mk/reset_noise.mk
include mk/layout.mk

.PHONY: all build typ corners mc wake enc enc-sweep vcm-sweep datasheet plots crossings check test signoff pending layout pex model logic flow clean

all: build

build: cosim

typ: build
	$(SIGNOFF) sim $(CONFIG) typ --corner tt -j $(JOBS)

corners: build
	$(SIGNOFF) sim $(CONFIG) channel reread rise droop powerdown stability startup prbias --samples 0 -j $(JOBS)

mc: build
	$(SIGNOFF) sim $(CONFIG) reread wake droop -j $(JOBS)

wake: build
	$(SIGNOFF) sim $(CONFIG) wake --samples 0 -j $(JOBS)

# The strip capacitance reaches benches/enc.py through LERIX_CD
enc: build
	LERIX_CD=$(CD) $(SIGNOFF) sim $(CONFIG) enc -j $(JOBS)

# ENC against strip capacitance for the datasheet, each run's logs kept under build/enc_sweep.
# A large strip misses the ENC row, so signoff's status is printed and the plot reads the logs.
ENC_SWEEP ?= 2p 5p 10p 15p 20p
enc-sweep: build
	rm -rf build/enc_sweep
	for cd in $(ENC_SWEEP); do \
	  LERIX_CD=$$cd $(SIGNOFF) sim $(CONFIG) enc -j $(JOBS) || echo "enc-sweep: the ENC row is missed at $$cd"; \
	  mkdir -p build/enc_sweep/$$cd && cp -r build/signoff/lerix.sim.enc/spec/enc/. build/enc_sweep/$$cd/; \
	done

# VCM range for the datasheet: the reread bench at each corner, rerun at other VCM values
VCM_SWEEP ?= 0.45 0.5 0.55 0.65 0.7 0.75
vcm-sweep: build
	$(SIGNOFF) sim $(CONFIG) reread --samples 0 -j 3
	rm -rf build/vcm_sweep
	mkdir -p build/vcm_sweep
	cp -r build/signoff/lerix.sim.reread/spec/reread build/vcm_sweep/runs
	$(PYTHON) -m lerix.vcm build/vcm_sweep/runs --out build/vcm_sweep --vcm $(VCM_SWEEP) --jobs $(JOBS) | tee build/vcm_sweep/table.md

# Datasheet: the results table from the last signoff run of lerix.toml (make check), and the
# plots from that run's model bench, from make enc-sweep and from a wake run at tt
datasheet:
	$(PYTHON) -m lerix.datasheet --values build/signoff/lerix/spec/values.csv \
		--limits signoff/lerix.limits.toml signoff/lerix.toml --sources doc/datasheet-sources.toml \
		--datasheet doc/datasheet.md

plots:
	$(SIGNOFF) sim $(CONFIG) wake --corner tt --samples 0
	$(PYTHON) -m lerix.plots wake build/signoff/lerix.sim.wake/spec/wake/tt --out doc/plots/wake.png
	$(PYTHON) -m lerix.plots enc build/enc_sweep --out doc/plots/enc_strip.png
	$(PYTHON) -m lerix.plots transfer build/signoff/lerix/spec/model --out doc/plots/reread_transfer.png

# Block benches at the crossings, outside CI; the table is written to doc/notes/crossings.md
CROSSINGS ?= stability rise reread droop startup prbias
crossings: build
	mkdir -p build
	rm -f build/crossings.log
	for bench in $(CROSSINGS); do \
	  $(SIGNOFF) sim crossings/lerix_crossings.toml $$bench -j $(JOBS) >> build/crossings.log 2>&1 || exit 1; \
	done
	$(PYTHON) -m lerix.crossings build/signoff signoff/lerix.limits.toml signoff/lerix.toml > doc/notes/crossings.md

test:
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: build
	$(PYTHON) -m pytest -q tests
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# The controller with the channel model, and its reset test, in Icarus
logic:
	$(PYTHON) benches/logic.py

# The model against the transistors at every corner
model: build
	$(SIGNOFF) sim $(CONFIG) model --samples 0 -j $(JOBS)

# The controller through the ORFS sky130hd flow in build/flow, about 3 min on 2 cores
flow:
	$(PYTHON) flow/run_flow.py

clean:
	rm -rf build
