# Kelvane LNA
SIGNOFF ?= signoff
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG = signoff/lna.toml
BENCHES = sp noise tone func
BLOCKS = blk_mirror blk_gm3 blk_tank
CORNERS = tt ss_hot ss_cold ff_cold
DATE := $(shell date -u +%Y-%m-%d)

.PHONY: all gds typical results test pytest signoff pending blocks twotone clean

all: results

# TYPICAL CORNER: every RF bench once, then the results table
typical: gds
	for bench in $(BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 --out build/typical/$$bench || exit 1; \
	done

results: typical
	$(PYTHON) -m kelvane.results --run "make results on $(DATE)" --corners tt build/typical/*/spec/values.csv > build/results_tt.md
	cat build/results_tt.md

# LAYOUT: the drawn core, from its klayout.db script
gds: build/gds/lna_core.gds

build/gds/lna_core.gds: layout/lna_core.py
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/lna_core.py $@

# CI
test: pytest gds signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@grep -v -E '^\s*(#|$$)' signoff/pending

# DESIGN AIDS: block benches at the four corners
blocks: gds
	for bench in $(BLOCKS); do for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --samples 0 --out build/blocks/$$bench.$$corner || exit 1; \
	done; done

# TWO TONES: 2.440 and 2.450 GHz at the typical corner
twotone: gds
	$(SIGNOFF) sim $(CONFIG) twotone --corner tt --samples 0 --out build/twotone

clean:
	rm -rf build
