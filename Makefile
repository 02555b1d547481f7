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
	write_json $(BUILD)/locsine_seq.json; \
	write_verilog -noattr $(BUILD)/locsine_seq.v

.PHONY: seq logic

seq: $(BUILD)/locsine_seq.spice $(BUILD)/locsine_seq.v

# yosys-abc hangs when TMPDIR is long
$(BUILD)/locsine_seq.json $(BUILD)/locsine_seq.v &: rtl/locsine_seq.sv Makefile | $(BUILD)
	TMPDIR=/tmp $(YOSYS) -q -l $(BUILD)/locsine_seq_yosys.log -p '$(SEQ_SYNTH)'

$(BUILD)/locsine_seq.spice: $(BUILD)/locsine_seq.json rtl/json_to_spice.py $(KIT_SPICE)
	$(PYTHON) rtl/json_to_spice.py $< $(KIT_SPICE) $@ --top locsine_seq \
	  --power vddd --ground vss \
	  --command "make seq (yosys on rtl/locsine_seq.sv, then rtl/json_to_spice.py)"

$(BUILD):
	mkdir -p $@

# the sequencer's Icarus bench on the RTL and on the synthesised kit cells
logic: $(BUILD)/locsine_seq.v
	$(PYTHON) benches/logic.py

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

# the drawn time-variant transconductor: Magic draws it, then EXTBlock goes over its rppd
MAGICRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_GDS   := $(BUILD)/layout/locsine_tvt.gds

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/tvt.tcl layout/extblock.py
	mkdir -p $(BUILD)/layout
	rm -f $(BUILD)/layout/magic.gds
	cd $(BUILD)/layout && PDK_ROOT=$(PDK_ROOT) TVT_GDS=magic.gds \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/tvt.tcl < /dev/null > magic.log 2>&1
	test -s $(BUILD)/layout/magic.gds || { tail $(BUILD)/layout/magic.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/extblock.py $(BUILD)/layout/magic.gds $@

# the datasheet's curves in doc/, from the records in runs/
plots: $(VENV)/bin/python
	$(RUN) python benches/plots.py

# the picture of the layout in doc/
layout-png: $(LAYOUT_GDS) layout/plot.py
	PDK_ROOT=$(PDK_ROOT) $(KLAYOUT_PYTHON) layout/plot.py $(LAYOUT_GDS) doc/tvt_layout.png

build-all: $(BUILD)/locsine_seq.spice $(BUILD)/locsine_seq.v $(BUILD)/locsine_seq_level4.inc $(BUILD)/locsine_loops.inc $(VENV)/bin/python \
	$(LAYOUT_GDS)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the test command: unit tests, then sign-off of every configuration; only SIGNOFF PASS is signed off
test: build-all
	$(RUN) python -m pytest -q -rx
	@status=0; for config in $(CONFIGS); do $(RUN) signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# the tone bench at one corner (tt unless CORNER is given), recorded in runs/tone_CORNER.md and
# runs/tone_spectrum_CORNER.csv; about 40 minutes. signoff prints only at the end, so each
# measurement is shown from the bench's log as it finishes
CORNER   ?= tt
TONE_RUN := $(BUILD)/signoff/locsine.sim.tone/spec/tone/$(CORNER)

tone: build-all
	rm -rf $(BUILD)/signoff/locsine.sim.tone
	@$(RUN) signoff sim signoff/locsine.toml tone --corner $(CORNER) > $(BUILD)/tone_sim.log 2>&1 & sim=$$!; \
	until [ -f $(TONE_RUN)/command.log ] || ! kill -0 $$sim 2>/dev/null; do sleep 1; done; \
	tail -n +1 -f --pid=$$sim $(TONE_RUN)/command.log 2>/dev/null; \
	wait $$sim; status=$$?; cat $(BUILD)/tone_sim.log; exit $$status
	$(RUN) python benches/record_tone.py $(TONE_RUN) $(CORNER) "make tone CORNER=$(CORNER)"

# block benches recorded under runs/
ac gm op crossings: build-all
	$(RUN) python benches/blocks.py $@

# output noise split by device role at each corner's chosen code, recorded in runs/noise.md
noise: build-all
	$(RUN) python benches/noise_roles.py

# the tone bench at tt over fixed-seed mismatch samples, recorded in runs/mismatch.md; not part of CI
MISMATCH_SAMPLES ?= 10
MISMATCH_JOBS    ?= 2
mismatch: build-all
	$(RUN) python benches/mismatch.py $(MISMATCH_SAMPLES) $(MISMATCH_JOBS)

# the model bench at every corner, recorded in runs/model.md; sweep and montecarlo read its parameters.
# signoff sim exits non-zero on a missed row, so the record decides: a corner without figures fails it
MODEL_RUN := $(BUILD)/model

model: build-all
	-$(RUN) signoff sim signoff/locsine.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 4 --out $(MODEL_RUN) \
	  > $(BUILD)/model_sim.log 2>&1
	$(RUN) python benches/record_model.py $(MODEL_RUN) "make model"

# amplitude, THD and SFDR against the reference at each corner's model code, from the parameters of
# make model, with whole-circuit transients at four references; recorded in runs/sweep.md and
# runs/sweep.csv. SWEEP_CORNERS limits the corners (all four unless given)
SWEEP_CORNERS ?=
sweep: build-all
	$(RUN) python benches/sweep.py --command "make sweep$(if $(SWEEP_CORNERS), SWEEP_CORNERS='$(SWEEP_CORNERS)')" $(SWEEP_CORNERS)

# the model over draws from the steps bench's mismatch spread at each corner, on make model's parameters, recorded in runs/montecarlo.md
MONTECARLO_SAMPLES ?= 1000
MONTECARLO_CORNERS ?= tt,ss_hot,ss_cold,ff_cold
montecarlo: build-all
	$(RUN) python benches/montecarlo.py --samples $(MONTECARLO_SAMPLES) --corners $(MONTECARLO_CORNERS)

# the sequencer through the kit's OpenROAD flow, timed at the slow and fast Liberty corners
flow:
	$(PYTHON) flow/run.py

.PHONY: build-all test tone ac gm op crossings noise mismatch model sweep montecarlo layout layout-png plots flow
