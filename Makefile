# ============================================================================
# Makefile    build, benches and sign-off of rimstone-shaper
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/shaper.toml
CORNER  ?= typ
BUILD   := build

RTL     := rtl/sequencer.sv rtl/seq_cosim.sv
COSIM   := $(BUILD)/rtl/seq_cosim.vvp
STIM    := $(patsubst %,benches/stim/%.sp,frame inl wf wfsum supply wake)

.PHONY: all setup rtl stim frame bench check test signoff clean

all: rtl

# python packages of the benches and tests
setup: $(BUILD)/.setup

$(BUILD)/.setup: requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# sequencer for d_cosim
rtl: $(COSIM)

$(COSIM): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL)

# generated stimulus, committed
stim: setup
	$(PYTHON) benches/frames.py

# one frame of the whole channel at one corner
frame: setup rtl
	$(SIGNOFF) sim $(CONFIG) frame --corner $(CORNER)

# any bench at one corner: make bench BENCH=inl CORNER=slow_cold
bench: setup rtl
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup rtl
	$(SIGNOFF) run $(CONFIG)

check: test signoff

clean:
	rm -rf $(BUILD)
