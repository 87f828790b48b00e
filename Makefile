# oropipe build and checks

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
TABLES := $(wildcard xschem/src/*.txt)
CELLS := $(notdir $(TABLES:.txt=))
SCHEMATICS := $(CELLS:%=xschem/%.sch)
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all schematics netlists typical test signoff pending clean
.DELETE_ON_ERROR:

all: netlists

schematics: $(SCHEMATICS)

netlists: $(NETLISTS)

# draw each schematic from its device table
xschem/%.sch: xschem/src/%.txt xschem/draw.py
	$(PYTHON) xschem/draw.py $< $@

# netlist each schematic as a subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	cd build/xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  --preinit 'set top_is_subckt 1' -o $(CURDIR)/build/xschem $(CURDIR)/$<
	@test -s $@ && grep -q '^\.subckt $*' $@ || { echo "xschem gave no subcircuit for $*"; rm -f $@; exit 1; }

# run the whole stage at typical
typical: netlists
	signoff sim signoff/oropipe.toml stage --corner tt

test: netlists
	$(PYTHON) -m unittest discover -s tests -v
	$(MAKE) signoff

signoff: netlists
	@status=0; for config in signoff/oropipe.toml; do \
	  signoff run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
