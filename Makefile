# Lerix: build, benches and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/lerix.toml
JOBS ?= 8
CD ?= 10p

include mk/ctrl.mk
include mk/reset_noise.mk
include mk/layout.mk

.PHONY: all build typ corners mc wake enc crossings check test signoff pending layout pex model logic flow clean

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

# The model against the transistors at every corner
model: build
	$(SIGNOFF) sim $(CONFIG) model --samples 0 -j $(JOBS)

# Parts of the specification not built yet; each is listed in signoff/pending
logic flow:
	@echo "make $@: not built yet (see signoff/pending)"; exit 1

clean:
	rm -rf build
