PDK_ROOT ?= /opt/pdk
STDCELL   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY   := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice

YOSYS  ?= yosys
PYTHON ?= python3
BUILD  := build

# pos and neg are mapped first and on their own. Otherwise abc builds them from the
# zero outputs, one loaded gate later than zero, which skews the three switches of a unit.
SEQ_SYNTH = \
	read_liberty -lib $(LIBERTY); \
	read_slang $< --top locsine_seq; \
	synth -top locsine_seq -flatten; \
	dfflibmap -liberty $(LIBERTY); \
	abc -liberty $(LIBERTY) w:pos w:neg %u %ci1; \
	abc -liberty $(LIBERTY); \
	opt_clean -purge; \
	check -assert; \
	stat -liberty $(LIBERTY); \
	write_json $@

.PHONY: seq

seq: $(BUILD)/locsine_seq.spice

# yosys-abc hangs when TMPDIR is long
$(BUILD)/locsine_seq.json: rtl/locsine_seq.sv Makefile | $(BUILD)
	TMPDIR=/tmp $(YOSYS) -q -l $(BUILD)/locsine_seq_yosys.log -p '$(SEQ_SYNTH)'

$(BUILD)/locsine_seq.spice: $(BUILD)/locsine_seq.json rtl/json_to_spice.py $(KIT_SPICE)
	$(PYTHON) rtl/json_to_spice.py $< $(KIT_SPICE) $@ --top locsine_seq \
	  --power vddd --ground vss \
	  --command "make seq (yosys on rtl/locsine_seq.sv, then rtl/json_to_spice.py)"

$(BUILD):
	mkdir -p $@

# python environment for the benches, plots and tests
VENV := $(BUILD)/venv
RUN  := PATH=$(CURDIR)/$(VENV)/bin:$$PATH

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q numpy matplotlib pytest

# bench inputs made from the sources
$(BUILD)/locsine_seq_level4.inc: $(BUILD)/locsine_seq.spice rtl/seq_nodeset.py
	$(PYTHON) rtl/seq_nodeset.py $< $@

$(BUILD)/locsine_loops.inc: netlist/locsine.spice benches/loops.py | $(BUILD)
	$(PYTHON) benches/loops.py $< $@

build-all: $(BUILD)/locsine_seq.spice $(BUILD)/locsine_seq_level4.inc $(BUILD)/locsine_loops.inc $(VENV)/bin/python

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the test command: unit tests, then sign-off of every configuration; only SIGNOFF PASS is signed off
test: build-all
	$(RUN) python -m pytest -q
	@status=0; for config in $(CONFIGS); do $(RUN) signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# the tone bench at the typical corner, with its spectrum
tone: build-all
	$(RUN) signoff sim signoff/locsine.toml tone --corner tt
	$(RUN) python benches/plot_tone.py build/signoff/locsine.sim.tone/spec/tone/tt $(BUILD)/tone_spectrum.png

# block benches recorded under runs/
ac gm op crossings: build-all
	$(RUN) python benches/blocks.py $@

.PHONY: build-all test tone ac gm op crossings
