SPEED ?= slow
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/imacal.toml
BUILD := build

# numpy's BLAS would start a thread a core in every test and post script, while signoff already runs
# eight benches at once.
export OPENBLAS_NUM_THREADS = 1

speed_bit = $(if $(filter fast,$(SPEED)),1,$(if $(filter slow,$(SPEED)),0,$(error SPEED must be slow or fast)))

RTL := rtl/imacal_coefficients.svh rtl/imacal_sync.sv rtl/imacal_phase.sv rtl/imacal_modulator.sv rtl/imacal_dwa.sv rtl/imacal_logic.sv
COSIM := $(BUILD)/logic/imacal_cosim.vvp
MODEL := $(BUILD)/model/imacal_model.vvp $(BUILD)/model/imacal_codes.vvp $(BUILD)/model/imacal_buffer.vvp

.PHONY: all build typ tone model-tone terms corners crossings layout merged coupling extract sndr datasheet logic flow test check clean

all: build

# BUILD FROM SOURCE
build: $(COSIM) $(MODEL)

$(COSIM): $(RTL) benches/imacal_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -I rtl -s imacal_cosim -o $@ benches/imacal_cosim.sv $(filter %.sv,$(RTL))

# The model runs the chip's own RTL.
$(BUILD)/model/imacal_model.vvp: $(RTL) model/imacal_model.sv model/imacal_model_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -I rtl -s imacal_model_tb -o $@ model/imacal_model_tb.sv model/imacal_model.sv $(filter %.sv,$(RTL))

$(BUILD)/model/imacal_codes.vvp: model/imacal_model.sv model/imacal_codes_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s imacal_codes_tb -o $@ model/imacal_codes_tb.sv model/imacal_model.sv

$(BUILD)/model/imacal_buffer.vvp: model/imacal_model.sv model/imacal_buffer_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s imacal_buffer_tb -o $@ model/imacal_buffer_tb.sv model/imacal_model.sv

# WHOLE CIRCUIT AT TYPICAL
typ: build merged
	@echo "whole circuit at tt, $(SPEED) mode: every block from its extracted layout, the wires between blocks estimated"
	$(SIGNOFF) sim $(CONFIG) midscale --corner tt --at speed=$(speed_bit) --samples 0
	$(SIGNOFF) sim $(CONFIG) levels --corner tt --at speed=$(speed_bit)
	$(if $(filter fast,$(SPEED)),$(SIGNOFF) sim $(CONFIG) tone --corner tt,@echo "the tone runs in the fast mode only")

# WHOLE-CIRCUIT TONE AT A TOLERANCE OF OUR CHOICE
# Outside CI, whose tone runs at the deck's truncation tolerance of 50. RELTOL left empty keeps the deck's own.
# CHECK_SEGMENTS=2 runs the first two segments alone, a check of the machinery with no spectrum.
# signoff's verdict is left to the report, which fails on a run without its figures: a tone under the row's
# limit, or a check run with no sndr_db, still keeps its records.
CORNER ?= tt
TRTOL ?= 7
RELTOL ?=
CHECK_SEGMENTS ?=
tone_results = $(BUILD)/tone/$(CORNER)_trtol$(TRTOL)$(if $(RELTOL),_reltol$(RELTOL))$(if $(CHECK_SEGMENTS),_check$(CHECK_SEGMENTS))

tone: build merged
	@echo "whole-circuit tone at $(CORNER), trtol $(TRTOL), reltol $(or $(RELTOL),of the deck): every block from its extracted layout, the wires between blocks estimated"
	-IMACAL_TONE_TRTOL=$(TRTOL) IMACAL_TONE_RELTOL=$(RELTOL) IMACAL_TONE_CHECK_SEGMENTS=$(CHECK_SEGMENTS) \
	  $(SIGNOFF) sim tone/tone.toml tone --corner $(CORNER)
	rm -rf $(tone_results)
	mkdir -p $(dir $(tone_results))
	cp -r $(BUILD)/signoff/tone.sim.tone/spec/tone/$(CORNER) $(tone_results)
	$(PYTHON) -m imacal.tone_bins report $(tone_results) --corner $(CORNER)

# THE MODEL ON A TONE'S OWN CODES
# Outside CI: the sndr bench's block runs at CORNER, then the model on the kept frames of the make tone run in
# TONE, started as its segments are, and the two sets of bins side by side.
model_tone_results = $(BUILD)/model_tone/$(CORNER)

model-tone: build merged
	@test -f $(TONE)/frames.npz || { echo "TONE must name a make tone run's folder, such as build/tone/$(CORNER)_trtol7"; exit 1; }
	@echo "the model at $(CORNER) on the codes of $(TONE): its parameters come from the block runs (every block extracted)"
	-$(SIGNOFF) sim $(CONFIG) sndr --corner $(CORNER) --samples 0
	rm -rf $(model_tone_results)
	mkdir -p $(model_tone_results)
	cp $(BUILD)/signoff/imacal.sim.sndr/spec/sndr/$(CORNER)/parameters.json $(model_tone_results)/
	$(PYTHON) -m imacal.model_tone --parameters $(model_tone_results)/parameters.json \
	  --segments $$(ls -d $(TONE)/segment[0-9]* | wc -l) --out $(model_tone_results)/frames.npz
	$(PYTHON) -m imacal.tone_bins compare $(model_tone_results)/frames.npz $(TONE)/frames.npz --column pin
	$(PYTHON) -m imacal.tone_bins compare $(model_tone_results)/frames.npz $(TONE)/frames.npz --column vo

# ERROR TERMS APART
# Outside CI: sndr over 16 mismatch samples at CORNER, then the worst sample's model in the fast mode with
# no error term, each term alone and all of them. The sample runs stay in build/terms/CORNER/runs.
terms_results = $(BUILD)/terms/$(CORNER)

terms: build merged
	@echo "sndr at $(CORNER) over 16 mismatch samples, from the real-number model; its parameters come from each sample's block runs (every block extracted)"
	-$(SIGNOFF) sim $(CONFIG) sndr --corner $(CORNER) --samples 16
	rm -rf $(terms_results)
	mkdir -p $(terms_results)
	cp -r $(BUILD)/signoff/imacal.sim.sndr/spec/sndr $(terms_results)/runs
	$(PYTHON) -m imacal.model_terms $(terms_results)/runs --corner $(CORNER) --samples 16 --out $(terms_results)

# EVERY CORNER
corners: build merged
	@echo "every bench at every corner: every block from its extracted layout, the wires between blocks estimated"
	$(SIGNOFF) run $(CONFIG) --only spec

# CROSSINGS OF THE RANGES
# Outside CI: the results go in doc/crossings.md.
crossings: build merged
	@echo "each block's shortest bench at the crossings of the ranges, every block from its extracted layout"
	$(SIGNOFF) run crossings/crossings.toml

# DRAWN BLOCKS
PYTHON_EXE ?= python3
DRAWN := imacal_buffer imacal_bias imacal_ota imacal_lvlshift imacal_switches

layout:
	for cell in $(DRAWN); do $(PYTHON_EXE) layout/$$cell.py || exit 1; done

# Every bench simulates the extraction with its parallel fingers merged, which signoff checks against
# the schematic and Magic's capacitance. Magic's own extraction is taken with the merged paths blanked.
merged: layout
	$(SIGNOFF) extract $(DRAWN:imacal_%=-D merged_%=) signoff/dct.toml $(DRAWN)
	for cell in $(DRAWN); do $(PYTHON) layout/merge_fingers.py $(BUILD)/extracted/$$cell.spice $(BUILD)/merged/$$cell.spice || exit 1; done

# Magic's capacitance from each logic net of the switch array onto its VG side
coupling: merged
	$(PYTHON) -m imacal.coupling $(BUILD)/extracted/imacal_switches.spice

extract: merged
	@echo "buffer_loop and thd at tt on the extracted layout, parallel fingers merged"
	$(SIGNOFF) sim signoff/buffer.toml buffer_loop --corner tt --at speed=0
	$(SIGNOFF) sim signoff/buffer.toml buffer_loop --corner tt --at speed=1
	$(SIGNOFF) sim $(CONFIG) thd --corner tt

# SNDR FROM THE MODEL
# The bench runs both modes; the other mode's lines of its log are left out here.
other_speed = $(if $(filter fast,$(SPEED)),slow,fast)

sndr: build merged
	@echo "SNDR at tt, $(SPEED) mode, from the real-number model; its parameters come from the block runs named below (every block extracted)"
	@mkdir -p $(BUILD)
	@$(SIGNOFF) sim $(CONFIG) sndr --corner tt --samples 0 > $(BUILD)/sndr_$(SPEED).txt || { cat $(BUILD)/sndr_$(SPEED).txt; exit 1; }
	@grep -v "_$(other_speed)_" $(BUILD)/signoff/imacal.sim.sndr/spec/sndr/tt/command.log

# DATASHEET CURVES
# The model at tt, the buffer's THD at its worst corner and the largest PH2 step at tt.
SIMULATED = $(BUILD)/signoff/imacal.sim

datasheet: build merged
	$(SIGNOFF) sim $(CONFIG) sndr --corner tt --samples 0
	$(SIGNOFF) sim $(CONFIG) thd --corner ss_cold
	$(SIGNOFF) sim $(CONFIG) settle --corner tt
	$(PYTHON) doc/datasheet_plots.py --sndr $(SIMULATED).sndr/spec/sndr/tt --thd $(SIMULATED).thd/spec/thd/ss_cold_vdd_3.0 \
	  --thd-corner ss_cold --settle $(SIMULATED).settle/spec/settle/tt --settle-corner tt

logic: build
	@echo "logic bench: RTL in Icarus against the bit-true model"
	$(PYTHON) -m imacal.ntf
	$(PYTHON) tests/logic_bench.py
	$(PYTHON) -m pytest -q tests/test_modulator.py tests/test_ntf.py tests/test_spectrum.py tests/test_segment.py tests/test_codes.py

flow:
	$(PYTHON) flow/run_flow.py

# TESTS AND SIGN-OFF
test: build
	$(PYTHON) -m pytest -q -rx tests

check: test merged
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
