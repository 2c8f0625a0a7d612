CELLS := lna_core trim_dac gilbert_core lo_buffer bias
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CORNER ?= tt_027C_1v80
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out signoff/%.limits.toml,$(CONFIGS))

NETLISTS := $(CELLS:%=build/xschem/%.spice)
OSDI := build/model/plavro_rx.osdi

.PHONY: all setup netlists model test check chain timing timing-record nf-breakdown gain-law trim-steps trim-records trim-yield-spread mixer-corners crossings lna-layout nf-gate model-records datasheet-records datasheet-plots signoff-record clean

all: netlists

# python packages that the benches and tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib
	@mkdir -p $(HOME)/.xschem

netlists: $(NETLISTS)

model: $(OSDI)

$(OSDI): model/plavro_rx.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	cd $(@D) && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o . $(CURDIR)/$< >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

test: setup netlists
	$(PYTHON) -m pytest -q tests

chain: setup netlists layouts model
	signoff sim signoff/plavro.toml chain --corner $(CORNER)

timing: setup netlists layouts model
	bash benches/timing.sh

# the timing above and the ngspice time of each bench of the last make signoff-record
timing-record: setup netlists layouts model
	@mkdir -p runs
	{ bash benches/timing.sh && \
	  echo "== ngspice analysis time of each bench in make signoff-record" && \
	  $(PYTHON) -m benches.bench_times build/signoff/plavro/spec; } 2>&1 | tee runs/ci_times.txt
	@! grep -q -E "Traceback|Error" runs/ci_times.txt

check: test model timing
	@echo "== signoff/pending"
	@cat signoff/pending
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "== signoff run $$config"; \
		/usr/bin/time -f "signoff run $$config: %e s wall, %U s user" signoff run $$config || exit 1; \
	done
	@echo "== ngspice analysis time of each bench in the last run of signoff/plavro.toml"
	@$(PYTHON) -m benches.bench_times build/signoff/plavro/spec

# recorded runs, kept under runs/
nf-breakdown: setup netlists layouts model
	@mkdir -p runs
	{ for corner in tt_027C_1v80 ss_085C_1v62; do \
		signoff sim signoff/plavro.toml nf_breakdown --corner $$corner --schematic; \
		cat build/signoff/plavro.sim.nf_breakdown/spec/nf_breakdown/$$corner/post.log; done; } 2>&1 | tee runs/nf_breakdown.txt

gain-law: setup netlists layouts model
	@mkdir -p runs
	{ for corner in tt_027C_1v80 ss_085C_1v62 ss_n40C_1v62 ff_n40C_1v98; do \
		signoff sim signoff/plavro.toml gain_law --corner $$corner; \
		cat build/signoff/plavro.sim.gain_law/spec/gain_law/$$corner/post.log; done; } 2>&1 | tee runs/gain_law.txt

trim-steps: setup netlists layouts model
	@mkdir -p runs
	{ for corner in tt_027C_1v80 ss_085C_1v62 ss_n40C_1v62 ff_n40C_1v98; do \
		signoff sim signoff/plavro.toml trim --corner $$corner; \
		cat build/signoff/plavro.sim.trim/spec/trim/$$corner/command.log; done; } 2>&1 | tee runs/trim_steps.txt

# the search at the full slow and fast corners, where it must land within 1 dB
trim-records: setup netlists layouts model
	@mkdir -p runs
	{ for corner in ss_085C_1v62 ff_n40C_1v98; do \
		signoff sim signoff/plavro.toml trim_landing --corner $$corner; \
		cat build/signoff/plavro.sim.trim_landing/spec/trim_landing/$$corner/command.log; done; } 2>&1 | tee runs/trim_records.txt

trim-yield-spread: setup netlists layouts model
	@mkdir -p runs
	{ signoff sim signoff/plavro.toml trim_yield --samples 50 && \
	  $(PYTHON) -m benches.yield_report build/signoff/plavro.sim.trim_yield/spec; } 2>&1 | tee runs/trim_yield.txt

# the mixer block bench, the headroom transient and the chain at the locked corners and the
# scratch ones, then mismatch, noise and linearity at tt
MIXER_CORNERS := tt_027C_1v80 ss_027C_1v80 ff_027C_1v80 ss_085C_1v62 ss_n40C_1v62 ff_n40C_1v98 \
	ff_085C_1v62 ss_rclow_085C_1v62 ff_rchigh_n40C_1v98

mixer-corners: setup netlists layouts model
	@mkdir -p runs
	{ for corner in $(MIXER_CORNERS); do \
		for bench in mixer mixer_headroom chain; do \
			bash benches/figures.sh benches/mixer_corners.toml $$bench $$corner; \
		done; done; \
	  signoff sim benches/mixer_corners.toml mixer --samples 8 > /dev/null; \
	  for run in build/signoff/mixer_corners.sim.mixer/spec/mixer/*_sample_*; do \
		echo "== mixer $$(basename $$run)"; \
		grep -E '^(conversion_gain_db|ib_mix_ua|if_offset_mv) = ' $$run/run.log; \
	  done; \
	  for bench in chain_noise iip3; do \
		bash benches/figures.sh benches/mixer_corners.toml $$bench tt_027C_1v80; \
	  done; } 2>&1 | tee runs/mixer_corners.txt

# each block's shortest bench at the slow cold corner and at the crossings of signoff/crossings.toml
CROSSING_BENCHES := bias_dc lna_flatness s11 nf stability mixer headroom startup chain trim
CROSSINGS := ff_085C_1v62 ss_rclow_085C_1v62 ff_rchigh_n40C_1v98

crossings: setup netlists layouts model
	@mkdir -p runs
	{ for bench in $(CROSSING_BENCHES); do \
		bash benches/figures.sh signoff/plavro.toml $$bench ss_n40C_1v62; done; \
	  for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		bash benches/figures.sh signoff/crossings.toml $$bench $$corner; done; done; } 2>&1 | tee runs/crossings.txt

# the lna benches on the schematic and on the extracted lna_core and trim_dac
LNA_LAYOUT_BENCHES := lna_flatness s11 nf stability gain_law lna_headroom

lna-layout: setup netlists layouts model
	@mkdir -p runs
	{ for corner in tt_027C_1v80 ss_085C_1v62; do \
		for bench in $(LNA_LAYOUT_BENCHES); do \
			signoff sim benches/lna_layout.toml $$bench --corner $$corner --schematic | grep "^$$bench " | sed 's/^/schematic /'; \
			signoff sim benches/lna_layout.toml $$bench --corner $$corner | grep "^$$bench " | sed 's/^/extracted /'; \
		done; done; } 2>&1 | tee runs/lna_layout.txt

# the lna noise figure, s11 and gain with the gate poly of lna_core and trim_dac in series
NF_GATE_CORNERS ?= tt_027C_1v80 ss_085C_1v62 ss_n40C_1v62 ff_n40C_1v98
NF_GATE_RECORD ?= runs/nf_gate.txt

nf-gate: setup netlists layouts model
	@mkdir -p runs
	{ for corner in $(NF_GATE_CORNERS); do \
		echo "== nf_gate $$corner, extracted lna_core and trim_dac"; \
		signoff sim signoff/plavro.toml nf_gate --corner $$corner > /dev/null || echo "nf_gate failed at $$corner"; \
		cat build/signoff/plavro.sim.nf_gate/spec/nf_gate/$$corner/command.log; done; } 2>&1 | tee $(NF_GATE_RECORD)
	@! grep -q "failed at" $(NF_GATE_RECORD)

# s11 and nf curves of the extracted cells at every corner, for the datasheet plots
DATASHEET_CORNERS := tt_027C_1v80 ss_085C_1v62 ss_n40C_1v62 ff_n40C_1v98

datasheet-records: setup netlists layouts model
	@mkdir -p runs
	{ echo "# made by make datasheet-records from the s11 bench of signoff/plavro.toml, sp from 3 to 5 GHz at every code"; \
	  echo "# extracted layout of lna_core, trim_dac, bias and gilbert_core, lo_buffer from its schematic"; \
	  echo "# S11 in dB at codes 0, 8 and 15 and at the code with the highest S11 in the band"; \
	  for corner in $(DATASHEET_CORNERS); do \
		signoff sim signoff/plavro.toml s11 --corner $$corner > build/datasheet_s11.log 2>&1 && \
		$(PYTHON) -m benches.curves s11 build/signoff/plavro.sim.s11/spec/s11/$$corner $$corner || \
		{ cat build/datasheet_s11.log; echo "s11 failed at $$corner"; }; done; } 2>&1 | tee runs/s11_curves.txt
	{ echo "# made by make datasheet-records from the nf bench of signoff/plavro.toml, noise at lna_out from 3 to 5 GHz at every code"; \
	  echo "# extracted layout of lna_core, trim_dac, bias and gilbert_core, lo_buffer from its schematic"; \
	  echo "# LNA noise figure in dB at codes 0, 8 and 15, source resistor at 290 K"; \
	  for corner in $(DATASHEET_CORNERS); do \
		signoff sim signoff/plavro.toml nf --corner $$corner > build/datasheet_nf.log 2>&1 && \
		$(PYTHON) -m benches.curves nf build/signoff/plavro.sim.nf/spec/nf/$$corner $$corner || \
		{ cat build/datasheet_nf.log; echo "nf failed at $$corner"; }; done; } 2>&1 | tee runs/nf_curves.txt
	@! grep -q "failed at" runs/s11_curves.txt runs/nf_curves.txt

# doc/plot_*.png, drawn by doc/plots.py from the records above and runs/gain_law.txt
datasheet-plots: setup
	$(PYTHON) doc/plots.py

# the fitted model at every corner: gain at every code over 2 to 7 GHz, compression and two tones
MODEL_CORNERS := tt_027C_1v80 ss_085C_1v62 ss_n40C_1v62 ff_n40C_1v98
MODEL_RUNS := build/signoff/model_records.sim.model_records/spec/model_records

model-records: setup netlists layouts model
	@mkdir -p runs build
	@rm -f build/model_linearity.txt
	{ echo "# made by make model-records (benches/model_records.py), the verilog-a model fitted at each corner"; \
	  echo "# on the extracted lna_core, trim_dac, bias and gilbert_core, lo_buffer from its schematic"; \
	  echo "# conversion gain in dB at -40 dBm, 100 MHz IF, every code; trim_code is the production trim on the model"; \
	  for corner in $(MODEL_CORNERS); do \
		signoff sim benches/model_records.toml model_records --corner $$corner > build/model_records.log 2>&1 && \
		cat $(MODEL_RUNS)/$$corner/model_gain.txt || \
		{ cat build/model_records.log; echo "model_records failed at $$corner"; }; \
		cat $(MODEL_RUNS)/$$corner/model_linearity.txt >> build/model_linearity.txt 2>/dev/null; \
	  done; } 2>&1 | tee runs/model_gain.txt
	{ echo "# made by make model-records (benches/model_records.py), the verilog-a model at each corner's trimmed code"; \
	  cat build/model_linearity.txt; } > runs/model_linearity.txt
	@rm -f build/model_linearity.txt
	@! grep -q "failed at" runs/model_gain.txt

signoff-record: setup netlists layouts model
	@mkdir -p runs
	signoff run signoff/plavro.toml 2>&1 | tee runs/signoff_run.txt
	cp build/signoff/plavro/spec/table.md runs/signoff_table.md
	cp build/signoff/plavro/spec/values.csv runs/signoff_values.csv
	$(PYTHON) -m benches.corner_table runs/signoff_values.csv > runs/signoff_corners.txt

clean:
	rm -rf build

# drawn cells, one magic script each; the gds stays in build/
LAYOUTS := bias gilbert_core lna_core trim_dac
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layouts layout-pictures

layouts: $(LAYOUTS:%=build/layout/%.gds)

check: layouts

# magic keeps reading stdin after a script error, so it gets none and an old gds is removed first
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	@test -s $@ || { cat build/layout/$*.log; echo "magic wrote no layout for $<"; exit 1; }

layout-pictures: $(LAYOUTS:%=doc/layout_%.png)

doc/layout_%.png: build/layout/%.gds layout/render.py
	klayout -zz -r layout/render.py -rd gds=$< -rd png=$@
