# azohrmixer build

# The kit is pinned: a login shell may export PDK for another kit, and xschem then writes
# netlists whose devices read "IS MISSING"
override PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

# Python environment, made from requirements.txt on first use. signoff's post commands call
# python3, so the environment comes first on PATH; the host's python3 is found before that.
HOST_PYTHON := $(shell command -v python3)
VENV := $(CURDIR)/.venv
PYTHON := $(VENV)/bin/python3
PYENV := $(VENV)/installed
export PATH := $(VENV)/bin:$(PATH)

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists test signoff check spectrum crossings mismatch-dc mismatch-300 duty clean
.DELETE_ON_ERROR:

all: netlists model

$(PYENV): requirements.txt
	$(HOST_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

netlists: $(NETLISTS)

# Parallel xschem runs need an undo store in memory and an existing ~/.xschem
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(abspath $(dir $@)) -N $(notdir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $* has missing devices"; rm -f $@; exit 1; }

test: $(PYENV)
	$(PYTHON) -m pytest -q tests

signoff: netlists layout extracted model
	for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; done

# The test command: unit tests, then the whole sign-off; only SIGNOFF PASS is signed off
check: netlists layout extracted model $(PYENV)
	$(PYTHON) -m pytest -q tests
	signoff run signoff/gm_array.toml
	signoff run signoff/quad_array.toml
	signoff run signoff/azohrmixer.toml

# Range A harmonic bench at typical, with its spectrum plot
spectrum: netlists layout extracted $(PYENV)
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

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# Magic's extraction with the fingers of each device merged, which the benches simulate
EXTRACTED := $(addprefix build/extracted/,$(addsuffix .reduced.spice,$(DRAWN)))

.PHONY: extracted

extracted: $(EXTRACTED)

# signoff extract returns the project's own netlist once the configuration names one, so
# Magic's extraction is taken through a copy of the configuration without it
build/extracted/%.reduced.spice: build/layout/%.gds build/xschem/%.spice layout/reduce.py signoff/%.toml | $(PYENV)
	grep -v '^extracted' signoff/$*.toml > build/$*.magic.toml
	signoff extract build/$*.magic.toml $*
	$(PYTHON) -m layout.reduce build/extracted/$*.spice $@ --schematic build/xschem/$*.spice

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

crossings: netlists extracted build/crossings.toml $(PYENV)
	@mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do ( for corner in $(CROSSINGS); do \
		signoff sim build/crossings.toml $$bench --corner $$corner --samples 0 2>&1 | grep "^$$bench "; \
		done > build/crossings/$$bench.txt ) & done; wait
	cat $(addprefix build/crossings/,$(addsuffix .txt,$(CROSSING_BENCHES)))

# Weights and offset currents of the three transconductor cells over 300 mismatch samples
mismatch-dc: netlists extracted $(PYENV)
	signoff sim signoff/azohrmixer.toml gm_offset --corner tt --samples 300 | grep "^gm_offset"

# Harmonic rejection over 300 mismatch samples at typical, fixed seeds, both ranges; the
# worst, median and count under the specification's 32 dBc are recorded in the design notes
MISMATCH_JOBS ?= 4

mismatch-300: netlists extracted $(PYENV)
	signoff sim signoff/azohrmixer.toml hr_a hr_b --corner tt --samples 300 -j $(MISMATCH_JOBS) \
		--out build/mismatch-300 > build/mismatch-300.log; status=$$?; \
	$(PYTHON) -m measure.mismatch build/mismatch-300/spec/values.csv --samples 300 \
		--png doc/hr_mismatch.png > build/mismatch-300.summary && cat build/mismatch-300.summary && exit $$status

# Datasheet curves from a named run. DATASHEET_RUN is a run of hr_a and hr_b at the five
# corners, by default the sign-off run that make check leaves
DATASHEET_RUN ?= build/signoff/azohrmixer
CG_SWEEP_RUN ?= build/cg-sweep

.PHONY: datasheet-png cg-sweep

datasheet-png: doc/hr_a_spectrum.png doc/hr_b_spectrum.png doc/hr_corners.png doc/cg_sweep.png doc/model_curves.png

doc/hr_a_spectrum.png: $(DATASHEET_RUN)/spec/hr_a/tt/hr.txt measure/plot.py | $(PYENV)
	$(PYTHON) -m measure.plot --file $< --fif 367.6e6 --periods 4 --png $@

doc/hr_b_spectrum.png: $(DATASHEET_RUN)/spec/hr_b/tt/hr.txt measure/plot.py | $(PYENV)
	$(PYTHON) -m measure.plot --file $< --fif 50e6 --periods 4 --png $@

doc/hr_corners.png: $(DATASHEET_RUN)/spec/values.csv measure/corners.py measure/values.py | $(PYENV)
	$(PYTHON) -m measure.corners $< --png $@

doc/model_curves.png: $(DATASHEET_RUN)/spec/model_a/tt/model/two_tone.txt measure/model_curves.py | $(PYENV)
	$(PYTHON) -m measure.model_curves --range-a $(DATASHEET_RUN)/spec/model_a/tt/model \
		--range-b $(DATASHEET_RUN)/spec/model_b/tt/model --png $@

doc/cg_sweep.png: $(CG_SWEEP_RUN)/spec/values.csv measure/gain_curve.py measure/values.py | $(PYENV)
	$(PYTHON) -m measure.gain_curve $< --png $@

# Conversion gain against baseband frequency at typical. Copies of the gain benches put the tone
# at k x IF/32, which stays on a bin of their 32-period window. The run is kept for the plot
CG_TONES := 1 2 4 8
CG_SWEEP_JOBS ?= 2
CG_SWEEP_BENCHES := $(foreach range,a b,$(foreach tone,$(CG_TONES),cg_$(range)_tone$(tone)))

build/cg_sweep/cg_a_tone%.sp: benches/cg_a.sp
	@mkdir -p $(dir $@)
	sed -e '1s|.*|cg_a_tone$*: cg_a with the tone at $* x IF/32, generated by make cg-sweep|' \
		-e 's|{fif/32}|{$**fif/32}|' $< > $@
	test $$(grep -cF '{$**fif/32}' $@) = 2

build/cg_sweep/cg_b_tone%.sp: benches/cg_b.sp
	@mkdir -p $(dir $@)
	sed -e '1s|.*|cg_b_tone$*: cg_b with the tone at $* x IF/32, generated by make cg-sweep|' \
		-e 's|{fif/32}|{$**fif/32}|' $< > $@
	test $$(grep -cF '{$**fif/32}' $@) = 2

build/cg_sweep.toml: Makefile
	@mkdir -p $(dir $@)
	printf '%s\n' '# Generated by make cg-sweep' 'include = "signoff/azohrmixer.toml"' > $@
	for bench in $(CG_SWEEP_BENCHES); do \
		case $$bench in cg_a_*) fif=367.6e6;; *) fif=50e6;; esac; \
		printf '%s\n' '[[bench]]' "name = \"$$bench\"" "deck = \"build/cg_sweep/$$bench.sp\"" \
			"post = \"python3 -m measure.cg_sweep --fif $$fif --periods 32 --tone $${bench##*tone}\"" >> $@; \
		for figure in baseband_mhz cg_usb_db cg_lsb_db; do \
			printf '%s\n' '[[spec]]' "name = \"$${bench}_$$figure\"" "figure = \"$$bench.$$figure\"" \
				'stretch = true' "about = \"$$bench $$figure, printed for the datasheet\"" >> $@; \
		done; \
	done

cg-sweep: netlists extracted $(PYENV) build/cg_sweep.toml $(addprefix build/cg_sweep/,$(addsuffix .sp,$(CG_SWEEP_BENCHES)))
	signoff sim build/cg_sweep.toml $(CG_SWEEP_BENCHES) --corner tt --samples 0 -j $(CG_SWEEP_JOBS) \
		--out $(CG_SWEEP_RUN)
	$(PYTHON) -m measure.gain_curve $(CG_SWEEP_RUN)/spec/values.csv --png doc/cg_sweep.png

# LO sequencer RTL: the Icarus testbench, then the stock OpenROAD flow into build/flow
.PHONY: logic

logic: $(PYENV)
	$(PYTHON) -m measure.logic_bench
	flow/run.sh

# Verilog-A model of the mixer
.PHONY: model im3-transistor

model: build/model/hrmixer.osdi

build/model/hrmixer.osdi: model/hrmixer.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# Range A two-tone IM3 on the transistors, at the corner where model_a reads worst; run once and
# recorded in the design notes, as it takes far longer than the model
IM3_CORNER ?= fast_cold

build/im3-transistor.toml: signoff/azohrmixer.toml
	@mkdir -p $(dir $@)
	printf '%s\n' 'include = "signoff/azohrmixer.toml"' '[[bench]]' 'name = "im3_transistor_a"' \
		'cell = ["gm_array", "bias_ref", "quad_array", "rload", "sf_buffer", "clk_rx", "lo_dff", "lo_drv", "lo_sync"]' \
		'command = "python3 -m model.run --range a --bench two-tone"' 'minutes = 60' > $@

im3-transistor: netlists extracted model $(PYENV) build/im3-transistor.toml
	signoff sim build/im3-transistor.toml im3_transistor_a --corner $(IM3_CORNER) --samples 0 \
		--out build/im3-transistor > build/im3-transistor.log 2>&1; status=$$?; \
		cat build/im3-transistor.log; exit $$status

# Clock duty records: the duty step, settling and offset benches, hr_a at 49% and 51% duty at
# fs_hot, and the LO benches with a restart segment, at the five corners. The receiver has no duty
# corrector yet, so these rows are recorded in the design notes and stay out of the sign-off
DUTY_JOBS ?= 2
DUTY_CORNERS ?= tt,slow_cold,slow_hot,fast_cold,fs_hot

build/duty/lo_restart_a.sp: benches/lo_a.sp
	@mkdir -p $(dir $@)
	sed -e '1s|.*|lo_restart_a: lo_a with four periods between the stops and 44 after, generated by make duty|' \
		-e 's|^\.param nmid = 2$$|.param nmid = 4|' -e 's|^tran 10p 4.03128e-06 0 100n$$|tran 10p 4.06120783e-06 0 100n|' $< > $@
	test $$(grep -c '^\.param nmid = 4$$\|^tran 10p 4.06120783e-06 0 100n$$' $@) = 2

build/duty/lo_restart_b.sp: benches/lo_b.sp
	@mkdir -p $(dir $@)
	sed -e '1s|.*|lo_restart_b: lo_b with four periods between the stops and 44 after, generated by make duty|' \
		-e 's|^\.param nmid = 2$$|.param nmid = 4|' -e 's|^tran 10p 4.275e-06 0 100n$$|tran 10p 4.495e-06 0 100n|' $< > $@
	test $$(grep -c '^\.param nmid = 4$$\|^tran 10p 4.495e-06 0 100n$$' $@) = 2

.PHONY: duty

duty: netlists extracted $(PYENV) build/duty/lo_restart_a.sp build/duty/lo_restart_b.sp
	status=0; \
	signoff sim benches/duty.toml lo_duty_a lo_duty_b lo_restart_a lo_restart_b --corner $(DUTY_CORNERS) \
		--samples 0 -j $(DUTY_JOBS) --out build/duty/corners > build/duty/corners.log 2>&1 || status=1; \
	signoff sim benches/duty.toml hr_a --corner fs_hot --samples 0 -j $(DUTY_JOBS) \
		--out build/duty/hr > build/duty/hr.log 2>&1 || status=1; \
	signoff sim benches/duty.toml lo_offset_a --corner tt --samples 20 -j $(DUTY_JOBS) \
		--out build/duty/mismatch > build/duty/mismatch.log 2>&1 || status=1; \
	cat build/duty/corners.log build/duty/hr.log build/duty/mismatch.log; exit $$status
