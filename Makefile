SPEED ?= slow
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/imacal.toml
BUILD := build

speed_bit = $(if $(filter fast,$(SPEED)),1,$(if $(filter slow,$(SPEED)),0,$(error SPEED must be slow or fast)))

RTL := rtl/imacal_coefficients.svh rtl/imacal_sync.sv rtl/imacal_phase.sv rtl/imacal_modulator.sv rtl/imacal_dwa.sv rtl/imacal_logic.sv
COSIM := $(BUILD)/logic/imacal_cosim.vvp

.PHONY: all build typ corners crossings layout extract sndr logic test check clean

all: build

# BUILD FROM SOURCE
build: $(COSIM)

$(COSIM): $(RTL) benches/imacal_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -I rtl -s imacal_cosim -o $@ benches/imacal_cosim.sv $(filter %.sv,$(RTL))

# WHOLE CIRCUIT AT TYPICAL
typ: build
	@echo "whole circuit at tt, $(SPEED) mode, schematic with estimated wire loads"
	$(SIGNOFF) sim $(CONFIG) midscale --corner tt --at speed=$(speed_bit) --samples 0
	$(SIGNOFF) sim $(CONFIG) levels --corner tt --at speed=$(speed_bit)
	$(if $(filter fast,$(SPEED)),$(SIGNOFF) sim $(CONFIG) tone --corner tt,@echo "the tone runs in the fast mode only")

# EVERY CORNER
corners: build
	@echo "every bench at every corner, schematic with estimated wire loads"
	$(SIGNOFF) run $(CONFIG) --only spec

# CROSSINGS OF THE RANGES
# Outside CI: the results go in doc/crossings.md.
crossings: build
	@echo "each block's shortest bench at the crossings of the ranges, schematic with estimated wire loads"
	$(SIGNOFF) run crossings/crossings.toml

# DRAWN BUFFER AND BIAS
PYTHON_EXE ?= python3

layout:
	$(PYTHON_EXE) layout/imacal_buffer.py
	$(PYTHON_EXE) layout/imacal_bias.py

extract: layout
	$(SIGNOFF) extract signoff/buffer.toml imacal_buffer
	@echo "buffer_loop at tt on the extracted layout (build/extracted/imacal_buffer.spice)"
	$(SIGNOFF) sim signoff/buffer.toml buffer_loop --corner tt

# NOT BUILT YET
sndr:
	@echo "sndr: the real-number model does not exist yet; it is listed in signoff/pending" >&2
	@exit 1

logic: build
	@echo "logic bench: RTL in Icarus against the bit-true model"
	$(PYTHON) -m imacal.ntf
	$(PYTHON) tests/logic_bench.py
	$(PYTHON) -m pytest -q tests/test_modulator.py tests/test_ntf.py tests/test_spectrum.py tests/test_segment.py tests/test_codes.py

# TESTS AND SIGN-OFF
test: build
	$(PYTHON) -m pytest -q tests

check: test layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
