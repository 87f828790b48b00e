# oropipe build and checks

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := ota bias sampler caparray comparator ladder decode
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := ota caparray
LAYOUTS := $(DRAWN:%=build/gds/%.gds)
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout

.PHONY: all netlists layouts rules pictures typical test signoff pending crossings clean plots
.DELETE_ON_ERROR:

all: netlists layouts

netlists: $(NETLISTS)

# netlist each schematic as a subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	cd build/xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  --preinit 'set top_is_subckt 1' -o $(CURDIR)/build/xschem $(CURDIR)/$<
	@test -s $@ && grep -q '^\.subckt $*' $@ || { echo "xschem gave no subcircuit for $*"; rm -f $@; exit 1; }

# the decode takes its gate cells with it
build/xschem/decode.spice: $(wildcard xschem/inv.s* xschem/nand2.s* xschem/nor2.s* xschem/tgate.s*)

layouts: $(LAYOUTS)

# draw each core from its KLayout script with the kit's PCells
build/gds/%.gds: layout/%.py
	@mkdir -p build/gds
	GDS=$@ $(KLAYOUT) -zz -r $<

# measure latch-up and wide-line spacing on the drawn cores
rules: $(LAYOUTS)
	$(PYTHON) tools/rules.py $(LAYOUTS)

# run the whole stage at typical
typical: netlists layouts
	signoff sim signoff/oropipe.toml stage --corner tt

test: netlists layouts
	$(PYTHON) -m pytest -v tests
	$(MAKE) --no-print-directory rules
	$(MAKE) signoff

signoff: netlists layouts
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build

# pictures of the drawn cores for the documents
pictures: $(LAYOUTS)
	$(KLAYOUT) -zz -r layout/render.py

# run each block's shortest bench once at the crossings of the ranges (outside CI)
crossings: netlists layouts
	@mkdir -p build
	signoff run crossings/crossings.toml 2>&1 | tee build/crossings.log

.PHONY: logic flow

# run the correction logic's Icarus benches
logic:
	$(PYTHON) tb/run.py

# place and route the correction logic with the stock flow
flow:
	$(PYTHON) flow/run.py

# plots for the datasheet from the last signoff run
plots:
	$(PYTHON) doc/plots.py build/signoff
