PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEM_CELLS := bias outbuf isonet decap inbuf wilk tapbuf
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= 4

# every python step, the sign-off's post and command scripts too, runs from the project's own
# environment, because debian's python3 takes no pip install
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# the whole circuit at tt, nominal; the mismatch samples run in make test and make draws
all: netlists build/layout/core.gds build/model/notary_feed.osdi $(VENV)/stamp
	signoff sim signoff/notary_feed.toml tran --corner tt --samples 0

test: netlists build/layout/core.gds build/model/notary_feed.osdi $(VENV)/stamp
	python3 -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# mismatch budget at tt, outside CI: about forty whole-circuit runs, JOBS at a time
budget: netlists build/layout/core.gds $(VENV)/stamp
	signoff sim signoff/notary_feed.toml tran --corner tt --samples 0
	python3 -m notaryfeed.budget build/signoff/notary_feed.sim.tran doc/budget.rst --jobs $(JOBS)

# recorded design attempts, outside CI: each is the design with the sed edits of its folder
attempts: netlists $(VENV)/stamp
	python3 benches/attempts/run.py doc/attempts.rst --jobs $(JOBS)

# the mismatch rows on the sign-off's draw and four more seeds at tt, pooled, outside CI
draws: netlists build/layout/core.gds $(VENV)/stamp
	python3 benches/draws.py doc/draws.rst $(JOBS)

# the output buffers' input match swept at ss_hot on redrawn copies of the core, outside CI
match: netlists build/layout/core.gds $(VENV)/stamp
	python3 benches/match.py doc/match.rst $(JOBS)

# the cascode base inductance swept to 200 ph at the four corners, outside CI
lbase: netlists build/layout/core.gds $(VENV)/stamp
	python3 benches/lbase.py doc/lbase.rst

# ac readings of the inbuf collector and the outbuf mid node, and the stage levels, at tt, outside CI
nodes: netlists build/layout/core.gds $(VENV)/stamp
	signoff sim signoff/notary_feed.toml tran --corner tt --samples 0
	python3 benches/nodes.py doc/nodes.rst

# the short benches once at crossed corners, outside CI
crossed: netlists build/layout/core.gds $(VENV)/stamp
	python3 benches/crossed.py doc/crossed.rst

# the tran bench run to 10 ns at tt, to read the drift as the units heat under drive, outside CI
drift: netlists build/layout/core.gds $(VENV)/stamp
	signoff sim signoff/notary_feed.toml tran --corner tt --samples 0
	python3 benches/drift.py doc/drift.rst

# datasheet curves of output power and return loss at the four corners, outside CI: variant decks
# in the tran and sparam run folders, three ngspice runs at a time
# signoff sim clears a bench's whole run folder, so each bench takes its four corners in one call
curves: netlists build/layout/core.gds $(VENV)/stamp
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	# signoff sim exits 1 on a row it prints as missed, such as supply power away from tt; curves.py
	# reads every run folder and fails on a missing one
	-signoff sim signoff/notary_feed.toml tran --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 1
	-signoff sim signoff/notary_feed.toml sparam --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 1
	python3 benches/curves.py doc/curves.rst

# the Verilog-A model for a user's deck; the model bench compiles its own copy in its run folder
model: build/model/notary_feed.osdi

build/model/notary_feed.osdi: model/notary_feed.va
	@mkdir -p build/model
	openvaf $< -o $@

# the datasheet's table of figures, from the values of the last make test
figures: $(VENV)/stamp
	python3 -m notaryfeed.datasheet build/signoff/notary_feed/spec/values.csv doc/figures.rst

# model cards of the four corners from the model bench, outside CI
cards: netlists build/layout/core.gds $(VENV)/stamp
	signoff sim signoff/notary_feed.toml model --corner tt,ss_hot,ss_cold,ff_cold
	python3 -m notaryfeed.cards build/signoff/notary_feed.sim.model/spec/model model/cards.spice doc/model_fit.rst

netlists: $(XSCHEM_CELLS:%=build/xschem/%.spice) build/cells/core.spice

build/xschem/%.spice: xschem/%.sch xschem/xschemrc xschem/coil.sym
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home $(XSCHEM) -o build/xschem $<
	sed -i '/^\.end$$/d' $@
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# a machine without python3-venv gets it from apt first
$(VENV)/stamp:
	@mkdir -p build
	python3 -m venv $(VENV) || { apt-get update -qq && apt-get install -y -qq python3-venv && python3 -m venv $(VENV); }
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# core is one drawn cell: its own level plus the leaf cells below it, without the wire-load
# estimates of the schematic, because the drawn cell brings its own
build/cells/core.spice: spice/core.spice build/xschem/outbuf.spice build/xschem/isonet.spice build/xschem/bias.spice build/xschem/decap.spice
	@mkdir -p build/cells
	cat $^ | sed '/^Cwire_/d' > $@

# core layout: magic draws it and writes the feed lines' inductance estimates, then rppd gets the
# block layer that magic leaves out
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/core.gds doc/core_layout.png

build/layout/core.gds build/layout/lines.spice &: layout/core.tcl layout/extblock.py $(VENV)/stamp
	@mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/core.gds build/layout/lines.spice
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/core.tcl </dev/null
	@for file in core.gds lines.spice; do \
	  test -s build/layout/$$file || { echo "magic wrote no build/layout/$$file"; exit 1; }; done
	python3 layout/extblock.py build/layout/core.gds

doc/core_layout.png: build/layout/core.gds layout/picture.py
	python3 layout/picture.py $< $@

.PHONY: all test budget attempts draws match lbase nodes crossed drift curves cards model figures netlists layout
