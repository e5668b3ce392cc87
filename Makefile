# azohrmixer build

# The kit is pinned: a login shell may export PDK for another kit, and xschem then writes
# netlists whose devices read "IS MISSING"
override PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists test signoff check spectrum crossings mismatch-dc clean
.DELETE_ON_ERROR:

all: netlists

netlists: $(NETLISTS)

# Parallel xschem runs need an undo store in memory and an existing ~/.xschem
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(abspath $(dir $@)) -N $(notdir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $* has missing devices"; rm -f $@; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout extracted
	for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; done

# The test command: unit tests, then the whole sign-off; only SIGNOFF PASS is signed off
check: netlists layout extracted
	$(PYTHON) -m pytest -q tests
	signoff run signoff/gm_array.toml
	signoff run signoff/quad_array.toml
	signoff run signoff/azohrmixer.toml

# Range A harmonic bench at typical, with its spectrum plot
spectrum: netlists
	signoff sim signoff/azohrmixer.toml hr_a --corner tt --samples 0
	$(PYTHON) -m measure.plot --file build/signoff/azohrmixer.sim.hr_a/spec/hr_a/tt/hr.txt \
		--fif 367.6e6 --periods 4 --png build/hr_a_spectrum.png

clean:
	rm -rf build

# Drawn cells: one Magic script each, and small pictures for the documents
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := gm_array quad_array
LAYOUTS := $(addprefix build/layout/,$(addsuffix .gds,$(DRAWN)))

.PHONY: layout layout-png

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# Magic's extraction with the fingers of each device merged, which the benches simulate
EXTRACTED := $(addprefix build/extracted/,$(addsuffix .reduced.spice,$(DRAWN)))

.PHONY: extracted

extracted: $(EXTRACTED)

# signoff extract returns the project's own netlist once the configuration names one, so
# Magic's extraction is taken through a copy of the configuration without it
build/extracted/%.reduced.spice: build/layout/%.gds build/xschem/%.spice layout/reduce.py signoff/%.toml
	grep -v '^extracted' signoff/$*.toml > build/$*.magic.toml
	signoff extract build/$*.magic.toml $*
	$(PYTHON) -m layout.reduce build/extracted/$*.spice $@

layout-png: $(addprefix doc/,$(addsuffix .png,$(DRAWN)))

doc/%.png: build/layout/%.gds layout/png.py
	QT_QPA_PLATFORM=offscreen klayout -z -r layout/png.py -rd gds=$< -rd png=$@ -rd width=600

# Crossings of process, supply, temperature and passives that no corner covers, run once and
# recorded in the design notes; the margin crossing rows of the sign-off take the ff ones
CROSSINGS := ss_cold_high ff_hot_low fs_cold_high sf_hot_low ss_hot_res_bcs ff_cold_res_wcs ff_hot_low_res_wcs
CROSSING_BENCHES := margin_a margin_b lo_a lo_b hr_a hr_b

build/crossings.toml: signoff/azohrmixer.toml
	@mkdir -p $(dir $@)
	printf '%s\n' 'include = "signoff/azohrmixer.toml"' \
		'[[corner]]' 'name = "ss_cold_high"' 'process = "ss"' 'vdd = 1.32' 'temp = -40' 'res = "wcs"' 'cap = "wcs"' \
		'[[corner]]' 'name = "ff_hot_low"' 'process = "ff"' 'vdd = 1.08' 'temp = 105' 'res = "bcs"' 'cap = "bcs"' \
		'[[corner]]' 'name = "fs_cold_high"' 'process = "fs"' 'vdd = 1.32' 'temp = -40' \
		'[[corner]]' 'name = "sf_hot_low"' 'process = "sf"' 'vdd = 1.08' 'temp = 105' \
		'[[corner]]' 'name = "ss_hot_res_bcs"' 'process = "ss"' 'vdd = 1.08' 'temp = 105' 'res = "bcs"' 'cap = "bcs"' \
		'[[corner]]' 'name = "ff_cold_res_wcs"' 'process = "ff"' 'vdd = 1.32' 'temp = -40' 'res = "wcs"' 'cap = "wcs"' \
		'[[corner]]' 'name = "ff_hot_low_res_wcs"' 'process = "ff"' 'vdd = 1.08' 'temp = 105' 'res = "wcs"' 'cap = "wcs"' > $@

crossings: netlists build/crossings.toml
	@mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do ( for corner in $(CROSSINGS); do \
		signoff sim build/crossings.toml $$bench --corner $$corner --samples 0 2>&1 | grep "^$$bench "; \
		done > build/crossings/$$bench.txt ) & done; wait
	cat $(addprefix build/crossings/,$(addsuffix .txt,$(CROSSING_BENCHES)))

# Weights and offset currents of the three transconductor cells over 300 mismatch samples
mismatch-dc: netlists extracted
	signoff sim signoff/azohrmixer.toml gm_offset --corner tt --samples 300 | grep "^gm_offset"
