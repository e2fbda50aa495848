# ============================================================================
# Makefile - build, simulate and sign off the receiver front end
# ============================================================================
PDK        := ihp-sg13g2
export PDK
PYTHON     ?= python3
XSCHEMRC   := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CHANNEL    := tia_pair postamp driver offset_loop bias
LIMITER    := la_input ch_stage la_offset_loop los_detector la_driver
CELLS      := $(CHANNEL) $(LIMITER)
NETLISTS   := $(CELLS:%=build/netlist/%.spice)
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
EXTRACTED  := build/extracted/tia_pair_merged.spice
NEIGHBOURS := $(patsubst %,build/netlist/plain/%.spice,$(filter-out tia_pair,$(CHANNEL)))
KLAYOUT    := KLAYOUT_PATH=$(PDK_ROOT)/$(PDK)/libs.tech/klayout klayout -zz
SOURCE     := signoff sim, extracted tia_pair, schematics for the other blocks
CURVES     := build/curves
CORNERS    := tt ss_hot ss_cold ff_cold hbt_slow_hot

.PHONY: help all deps netlist schematics layout extracted plot patterns test eye rx-eye overload plots noise-table supply model records datasheet sweep crossed signoff check clean

all: netlist layout extracted ## netlists of every sheet, the drawn pair and its extraction (default)
# ---------------------------------------------------------------- help
help: ## lists the targets
	@grep -E '^[a-z][a-z-]*:.*## ' $(MAKEFILE_LIST) | awk 'BEGIN {FS = ":.*## "}; {printf "  %-12s %s\n", $$1, $$2}'

# ---------------------------------------------------------------- set-up
deps: ## installs the Python packages of the extractors and plots
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest matplotlib numpy

# ---------------------------------------------------------------- schematics
netlist: $(NETLISTS) ## netlists every xschem sheet into build/netlist
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(CURDIR)/build/netlist $*.sch
	@if grep -q 'IS MISSING' $@; then grep 'IS MISSING' $@; rm -f $@; exit 1; fi
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

# the drawn pair's bench takes its neighbours as plain subcircuits
build/netlist/plain/%.spice: build/netlist/%.spice
	@mkdir -p build/netlist/plain
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $< > $@

# the committed picture of the TIA half. xschem writes SVG without a display, and
# ImageMagick's own SVG reader gives up ("nested too deeply") past a few hundred classed
# shapes, so the junction dots get a plain fill. The kit's unevaluated R= expressions
# run across the sheet and are dropped.
schematics: ## rewrites doc/tia_schematic.png from the tia sheet
	@mkdir -p build/doc
	cd xschem && xschem -x -q --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set dark_colorscheme 0' \
	    --command 'xschem print svg $(CURDIR)/build/doc/tia.svg 2000 760 -900 -800 2400 440' tia.sch
	sed -e 's/<circle class="l1"/<circle fill="#0055ee"/' -e '/>R=expr_eng(/d' build/doc/tia.svg | \
	    magick -font DejaVu-Sans svg:- -colors 32 doc/tia_schematic.png

# ---------------------------------------------------------------- layout
layout: build/gds/tia_pair.gds ## draws build/gds/tia_pair.gds
build/gds/tia_pair.gds: layout/tia_pair.py
	@mkdir -p build/gds
	$(KLAYOUT) -r layout/tia_pair.py -rd out=$@

# the channel's benches run the drawn pair from its extraction with the
# parallel MOS fingers merged, which halves the time of a transient
extracted: $(EXTRACTED) ## extracted tia_pair with its MOS fingers merged
build/extracted/tia_pair_merged.spice: build/gds/tia_pair.gds build/netlist/tia_pair.spice easylight/fingers.py
	signoff extract signoff/tia_pair.toml tia_pair
	$(PYTHON) -m easylight.fingers build/extracted/tia_pair.spice $@

# the committed picture of the drawn pair
plot: build/gds/tia_pair.gds ## rewrites doc/tia_pair_layout.png from the drawn pair
	$(KLAYOUT) -r layout/plot.py -rd gds=$< -rd cell=tia_pair -rd png=doc/tia_pair_layout.png \
	    -rd width=800 -rd height=1000

# ---------------------------------------------------------------- stimuli
# the pattern files are generated and committed; this rule remakes them
patterns: ## rewrites the generated PRBS7 and overload stimuli in benches/
	$(PYTHON) -m easylight.prbs pwl --pattern prbs7 --bits 264 --ui 100e-12 --edge 25e-12 \
	    --out benches/prbs7.inc
	$(PYTHON) -m easylight.prbs overload --out benches/overload_record.inc

# ---------------------------------------------------------------- checks
test: deps ## runs the pytest cases of the extractors and the model
	$(PYTHON) -m pytest -q tests

eye: deps netlist layout extracted ## main job: typical PRBS7 eye, its figures and doc/eye_tt.png
	signoff sim signoff/channel.toml eye --corner tt
	$(PYTHON) scripts/plot_eye.py --title "$(SOURCE)" build/signoff/channel.sim.eye/spec/eye \
	    doc/eye_tt.png

rx-eye: deps netlist layout extracted ## receiver PRBS7 eye at tt through channel and LA, doc/rx_eye_tt.png
	signoff sim signoff/limiter.toml rx_eye --corner tt -j 2
	$(PYTHON) scripts/plot_eye.py --file rx_eye.txt --title "$(SOURCE), LA schematic" \
	    build/signoff/limiter.sim.rx_eye/spec/rx_eye doc/rx_eye_tt.png

# Every bench and corner gets its own folder, because signoff sim empties its output first.
plots: deps netlist layout extracted ## datasheet curves from the ac, noise and eye benches
	for bench in ac noise eye; do for corner in $(CORNERS); do \
	    signoff sim signoff/channel.toml $$bench --corner $$corner -j 2 \
	        --out $(CURVES)/$$bench.$$corner || exit 1; \
	done; done
	$(PYTHON) scripts/plot_curves.py --title "$(SOURCE)" $(CURVES) doc

# input noise over mean photocurrent at 85 C, every corner, into doc/noise_table.rst
noise-table: netlist layout extracted ## noise over mean photocurrent into doc/noise_table.rst
	$(PYTHON) scripts/noise_table.py

# the supply-rejection curve doc/supply_rejection.png, from the supply bench at the five corners
# signoff sim exits non-zero on a missed row, so the loop goes on, and the
# script refuses a corner whose run left no figures.
supply: deps netlist layout extracted ## supply-rejection curve doc/supply_rejection.png
	-for corner in $(CORNERS); do \
	    signoff sim signoff/channel.toml supply --corner $$corner -j 2 \
	        --out $(CURVES)/supply.$$corner; \
	done
	$(PYTHON) scripts/plot_supply.py --title "$(SOURCE)" --corners "$(CORNERS)" $(CURVES) \
	    doc/supply_rejection.png

# the overload record at tt on the extracted pair; no row of the specification reads it
overload: deps netlist layout extracted ## transistors' overload record at tt (about 30 min)
	signoff sim signoff/channel.toml overload --corner tt -j 2
	@cat build/signoff/channel.sim.overload/spec/overload/tt/post.log

# the model bench at tt: block runs, fit and the model's own bandwidth
model: deps netlist layout extracted ## model bench at tt: fit and the model's own bandwidth
	signoff sim signoff/channel.toml model --corner tt -j 2

# the model's PRBS31 and overload records at tt, and their pictures beside
# the transistors' overload record of make overload
records: deps netlist layout extracted ## model's PRBS31 and overload records at tt, and their pictures
	signoff sim signoff/channel.toml model_records --corner tt -j 2
	$(PYTHON) scripts/plot_records.py \
	    --model build/signoff/channel.sim.model_records/spec/model_records/tt \
	    --transistors build/signoff/channel.sim.overload/spec/overload/tt/overload.txt

sweep: deps netlist ## repeats the sizing sweep of Q1 and Rf
	$(PYTHON) scripts/sweep.py

# every bench once at each crossed corner; STAGE names the table in doc/crossed,
# and CROSSED_FLAGS=--schematic runs the drawn pair from its schematic
STAGE ?= current
crossed: netlist layout extracted ## every bench at the seven crossed corners (STAGE=name)
	$(PYTHON) scripts/crossed.py $(CROSSED_FLAGS) $(STAGE)

signoff: netlist layout extracted $(NEIGHBOURS) ## signoff run on every configuration in signoff/
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# the datasheet's generated tables, from the last signoff runs of channel and limiter
datasheet: ## datasheet tables from the last signoff runs of channel and limiter
	$(PYTHON) scripts/datasheet.py build/signoff/channel/spec/values.csv \
	    --run "the signoff run of signoff/channel.toml" --model build/signoff/channel/spec/model \
	    --records build/signoff/channel/spec/model_records
	$(PYTHON) scripts/datasheet.py build/signoff/limiter/spec/values.csv --config limiter \
	    --allow-missing --run "the signoff run of signoff/limiter.toml"

check: netlist test signoff ## builds everything, runs the tests and signs off (CI)
	@echo "---------------- signoff/pending"
	@cat signoff/pending

clean: ## removes build/
	rm -rf build
