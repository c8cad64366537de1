# Kelvane LNA
SIGNOFF ?= signoff
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
IVERILOG ?= iverilog
VVP ?= vvp
CONFIG = signoff/lna.toml
BENCHES = sp noise tone func
CORNERS = tt ss_hot ss_cold ff_cold
DATE := $(shell date -u +%Y-%m-%d)
comma := ,
space := $(empty) $(empty)

CROSSINGS = ss_cold_high_supply ff_hot_low_supply_low_passives ff_hot_low_supply_high_passives \
	ss_hot_high_passives ss_cold_low_passives ff_cold_low_passives tt_low_passives tt_high_passives \
	ff_cold_low_supply

.PHONY: all deps rows gds lef picture plots typical results table test pytest model-check signoff release pending blocks \
	twotone crossings clean

all: results

# PYTHON PACKAGES: installed from requirements.txt when one of them is missing
deps:
	@$(PYTHON) -c "import numpy, skrf, pytest, klayout.db, matplotlib" 2> /dev/null || { \
	  echo "Installing requirements.txt into $(PYTHON)"; \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt; }

# FINGER ROWS: the generated row subcircuits beside their blocks in ip/
rows:
	$(PYTHON) ip/rows.py ip

# TYPICAL CORNER: every RF bench once, then the results table
typical: deps gds
	for bench in $(BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 --out build/typical/$$bench || exit 1; \
	done

results: typical
	$(PYTHON) -m kelvane.results --run "make results on $(DATE)" --corners tt build/typical/*/spec/values.csv > build/results_tt.md
	cat build/results_tt.md

# CORNER TABLE: every row at the four corners with its worst, from the last signoff run
table:
	$(PYTHON) -m kelvane.results --run "signoff run $(CONFIG), read on $(DATE)" --corners $(subst $(space),$(comma),$(CORNERS)) \
	  --limits signoff/lna.limits.toml --limits $(CONFIG) build/signoff/lna/spec/values.csv > build/results.md
	cat build/results.md

# LAYOUT: the drawn core, from its klayout.db script
gds: build/gds/lna_core.gds build/gds/lnad_core.gds

build/gds/lna_core.gds: layout/lna_core.py layout/draw.py
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/lna_core.py $@

build/gds/lnad_core.gds: $(wildcard layout/lnad_*.py) layout/lna_core.py layout/draw.py
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/lnad_core.py $@

# LEF ABSTRACTS of the drawn cores, by Magic from the GDS
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORES = lna_core lnad_core
lef: $(CORES:%=build/lef/%.lef)

build/lef/%.lef: build/gds/%.gds
	mkdir -p build/lef
	rm -f $@
	printf 'gds readonly true\ngds read %s\nload %s\nlef write %s -hide\nquit -noprompt\n' $< $* $@ | \
	  magic -dnull -noconsole -rcfile $(MAGICRC) > build/lef/$*.log 2>&1
	test -s $@ || { echo "no LEF written for $*; see build/lef/$*.log" >&2; exit 1; }

# LAYOUT PICTURES for the datasheet and the README
picture: gds
	$(KLAYOUT_PYTHON) layout/core_png.py build/gds/lna_core.gds doc/lna_core_layout.png
	$(KLAYOUT_PYTHON) layout/core_png.py build/gds/lnad_core.gds doc/lnad_core_layout.png

# DATASHEET PLOTS from the last signoff run; RUN names that run (command and date)
RUN ?= signoff run $(CONFIG), read on $(DATE)
plots:
	$(PYTHON) -m kelvane.plots --runs build/signoff/lna/spec --out doc/plots --run "$(RUN)"

# CI
test: deps pytest model-check gds lef signoff pending

pytest: deps
	$(PYTHON) -m pytest -q tests

# MODEL against the closed forms of its equations, in Icarus
model-check:
	mkdir -p build/model
	$(IVERILOG) -g2012 -s lna_model_check_tb -Plna_model_check_tb.PARAMS='"tests/cases/model_known.params"' \
	  -o build/model/lna_model_check.vvp model/lna_model.sv model/lna_model_check_tb.sv
	$(VVP) -n build/model/lna_model_check.vvp
	$(IVERILOG) -g2012 -s lnad_model_check_tb -Plnad_model_check_tb.PARAMS='"tests/cases/lnad_model_known.params"' \
	  -o build/model/lnad_model_check.vvp model/lnad_model.sv model/lnad_model_check_tb.sv
	$(VVP) -n build/model/lnad_model_check.vvp

signoff:
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# RELEASE: lna's release bars, where nothing may be open (not part of the tests)
release: deps gds lef
	$(SIGNOFF) run signoff/lna.toml --release
	$(SIGNOFF) run signoff/lna_core.toml --release

pending:
	@echo "Open items (signoff/pending):"
	@status=0; grep -v -E '^\s*(#|$$)' signoff/pending || status=$$?; \
	  [ $$status -le 1 ] || exit $$status; [ $$status -eq 0 ] || echo "  none"

# DESIGN AIDS: block benches at the four corners; the mirror and gm3 benches read
# device currents and inner nodes, so they run on the schematic; the gain code's
# steps at tt
blocks: gds
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) blk_mirror blk_gm3 --schematic --corner $$corner --samples 0 --out build/blocks/schematic.$$corner || exit 1; \
	  $(SIGNOFF) sim $(CONFIG) blk_tank --corner $$corner --samples 0 --out build/blocks/blk_tank.$$corner || exit 1; \
	done
	$(SIGNOFF) sim $(CONFIG) blk_trim --corner tt --samples 0 --out build/blocks/blk_trim.tt

# CROSSINGS: each block's shortest bench at the crossings of the specification's ranges;
# every crossing runs, and the target fails at the end if any missed a row or failed
crossings: gds
	@missed=""; for corner in $(CROSSINGS); do \
	  $(SIGNOFF) sim benches/crossings.toml blk_mirror --schematic --corner $$corner --samples 0 --out build/crossings/schematic.$$corner || missed="$$missed $$corner(blk_mirror)"; \
	  $(SIGNOFF) sim benches/crossings.toml blk_tank sp noise func --corner $$corner --samples 0 --out build/crossings/$$corner || missed="$$missed $$corner"; \
	done; \
	if [ -n "$$missed" ]; then echo "crossings that missed a row or failed:$$missed" >&2; exit 1; fi

# TWO TONES: 2.440 and 2.450 GHz at the typical corner
twotone: gds
	$(SIGNOFF) sim $(CONFIG) twotone --corner tt --samples 0 --out build/twotone

clean:
	rm -rf build

# TOUCHSTONE: the S-parameters of the last signoff run at each corner, into build/touchstone/;
# lnad's too when build/signoff/lnad exists (said either way), and LNAD=required fails
# without it; a corner whose run is missing fails the target after the rest are written
.PHONY: touchstone
touchstone:
	status=0; \
	$(PYTHON) -m kelvane.touchstone lna || status=1; \
	$(PYTHON) -m kelvane.touchstone lnad $(if $(filter required,$(LNAD)),,--if-run) || status=1; \
	exit $$status

# KELVANE-D: every bench at tt with its table, the corner table from the last signoff run,
# and the middle settings' stepped tones at the four corners
LNAD_CONFIG = signoff/lnad.toml
LNAD_BENCHES = sp noise model func step
.PHONY: lnad lnad-table lnad-tones stage

lnad: deps
	for bench in $(LNAD_BENCHES); do \
	  $(SIGNOFF) sim $(LNAD_CONFIG) $$bench --corner tt --samples 0 --out build/lnad_typical/$$bench || exit 1; \
	done
	$(PYTHON) -m kelvane.results --run "make lnad on $(DATE)" --corners tt build/lnad_typical/*/spec/values.csv > build/results_lnad_tt.md
	cat build/results_lnad_tt.md

lnad-table:
	$(PYTHON) -m kelvane.results --run "signoff run $(LNAD_CONFIG), read on $(DATE)" --corners $(subst $(space),$(comma),$(CORNERS)) \
	  --limits $(LNAD_CONFIG) build/signoff/lnad/spec/values.csv > build/results_lnad.md
	cat build/results_lnad.md

lnad-tones: deps
	for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(LNAD_CONFIG) tone_mid --corner $$corner --samples 0 --at setting=1,2 --out build/lnad_tones/$$corner || exit 1; \
	done

# LNAD MODE CHANGE: M1's current through the 3-to-0 and 0-to-3 changes, two step.raw files
# of the step bench, BEFORE and AFTER a change to the circuit; RUN names both runs
# (command, circuits, date), so lna's default RUN is refused
.PHONY: lnad-mode-plot
lnad-mode-plot:
	@test -n "$(BEFORE)" && test -n "$(AFTER)" && test "$(origin RUN)" != file || { \
	  echo 'lnad-mode-plot: give BEFORE=step.raw AFTER=step.raw RUN="command, circuits and date of both runs"' >&2; \
	  exit 1; }
	$(PYTHON) -m kelvane.plots mode-change --before "$(BEFORE)" --after "$(AFTER)" \
	  --out doc/plots/lnad_mode_change.png --run "$(RUN)"

# LNAD DATASHEET PLOTS from the last signoff run of signoff/lnad.toml; RUN names that run
# (command and date); lna's default RUN gives way to lnad's, a RUN given stands
.PHONY: lnad-plots
lnad-plots: RUN := $(if $(filter file,$(origin RUN)),signoff run $(LNAD_CONFIG)$(comma) read on $(DATE),$(RUN))
lnad-plots:
	$(PYTHON) -m kelvane.plots lnad --runs build/signoff/lnad/spec --out doc/plots --run "$(RUN)"

# STAGE: lna's input stage alone at ss_cold, its compression against current and switched aids
stage: deps
	$(SIGNOFF) sim $(CONFIG) blk_stage --schematic --corner ss_cold --samples 0 --out build/stage
