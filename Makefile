PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEM_CELLS := bias outbuf isonet inbuf wilk tapbuf
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: netlists build/python.stamp
	signoff sim signoff/notary_feed.toml tran --corner tt

test: netlists build/python.stamp
	python3 -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

netlists: $(XSCHEM_CELLS:%=build/xschem/%.spice) build/cells/core.spice

build/xschem/%.spice: xschem/%.sch xschem/xschemrc xschem/coil.sym
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home $(XSCHEM) -o build/xschem $<
	sed -i '/^\.end$$/d' $@
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

build/python.stamp:
	@mkdir -p build
	python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore numpy pytest
	touch $@

# core is one drawn cell: its own level plus the leaf cells below it
build/cells/core.spice: spice/core.spice build/xschem/outbuf.spice build/xschem/isonet.spice build/xschem/bias.spice
	@mkdir -p build/cells
	cat $^ > $@

.PHONY: all test netlists
