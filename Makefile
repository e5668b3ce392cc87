# azohrmixer build

PDK ?= ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists test signoff check spectrum clean

all: netlists

netlists: $(NETLISTS)

# Parallel xschem runs need an undo store in memory and an existing ~/.xschem
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(abspath $(dir $@)) -N $(notdir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/azohrmixer.toml

# The test command: unit tests, then the whole sign-off; only SIGNOFF PASS is signed off
check: netlists
	$(PYTHON) -m pytest -q tests
	signoff run signoff/azohrmixer.toml

# Range A harmonic bench at typical, with its spectrum plot
spectrum: netlists
	signoff sim signoff/azohrmixer.toml hr_a --corner tt --samples 0
	$(PYTHON) -m measure.plot --file build/signoff/azohrmixer.sim.hr_a/spec/hr_a/tt/hr.txt \
		--fif 367.6e6 --periods 8 --png build/hr_a_spectrum.png

clean:
	rm -rf build
