# ============================================================================
# Makefile    build, benches and sign-off of rimstone-shaper
# ============================================================================

PYTHON  ?= python3
# the kit's PCells need the klayout module of the tools' Python
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
CONFIG  := signoff/shaper.toml
CORNER  ?= typ
BUILD   := build
# Four ngspice runs at a time: eight at once slow each run by about a fifth
# through the shared caches, and CPU time is what the runs are held to.
JOBS    ?= $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))

RTL     := rtl/sequencer.sv rtl/seq_cosim.sv
COSIM   := $(BUILD)/rtl/seq_cosim.vvp
STIM    := $(patsubst %,benches/stim/%.sp,frame inl wf wf_steep wfsum supply wake stress)

# drawn core: GDS, Magic's extraction and its fingers joined per device
DRAWN   := ota cmfb caparray
GDS     := $(patsubst %,$(BUILD)/gds/%.gds,$(DRAWN))
MERGED  := $(patsubst %,$(BUILD)/merged/%.spice,$(DRAWN))

# range crossings: slow process at low supply and 85 C, fast process at high
# supply and -20 C, fast process at low supply and 85 C (+ joins settings)
CROSSINGS := slow_cold:temp=85 fast_hot:temp=-20 fast_hot:vdd=1.08
CROSSING_BENCHES := frame inl csa_loop ota_loop buf_loop buf_ota_loop

.PHONY: all setup rtl layout gds plot stim frame bench check test signoff mismatch sweep crossings noise clean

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

# drawn core and the netlists that the benches simulate
layout: $(MERGED)

gds: $(GDS)

# layout plot of the core, committed as doc/core_layout.png
plot: $(GDS)
	$(LAYOUT_PYTHON) layout/plot.py $(BUILD)/gds doc/core_layout.png

$(GDS) &: layout/core.py
	$(LAYOUT_PYTHON) layout/core.py $(BUILD)/gds

$(MERGED) &: $(GDS) layout/merge.py $(patsubst %,cells/%.spice,$(DRAWN))
	$(SIGNOFF) extract layout/extract.toml $(DRAWN)
	mkdir -p $(BUILD)/merged
	for cell in $(DRAWN); do \
	    $(PYTHON) layout/merge.py $(BUILD)/extracted/$$cell.spice $(BUILD)/merged/$$cell.spice || exit 1; \
	done

# generated stimulus, committed
stim: setup
	$(PYTHON) benches/frames.py

# one frame of the whole channel at one corner
frame: setup rtl layout
	$(SIGNOFF) sim $(CONFIG) frame --corner $(CORNER)

# any bench at one corner: make bench BENCH=inl CORNER=slow_cold
bench: setup rtl layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# 30 fixed seeds of the plateau error and the gain at typ
mismatch: setup rtl layout
	$(SIGNOFF) sim $(CONFIG) wfsum --corner typ --samples 30 -j $(JOBS) --out $(BUILD)/mismatch

# WF over a 2 ns injection sweep around the sign change and the largest
# weights, both weight sets, every corner
SWEEPS := $(foreach set,reference steep,$(foreach place,sign largest,sweep_$(set)_$(place)))

sweep: setup rtl layout
	$(SIGNOFF) sim benches/sweep.toml $(SWEEPS) --corner typ,slow_cold,fast_hot -j $(JOBS) --out $(BUILD)/sweep

# noise budget terms of every block at each corner, estimates from .noise
noise: setup rtl layout
	$(SIGNOFF) sim $(CONFIG) csa_noise noise_blocks --corner typ,slow_cold,fast_hot --out $(BUILD)/noise

# block benches at the range crossings, one run folder each
crossings: setup rtl layout
	@status=0; for crossing in $(CROSSINGS); do \
	    corner=$${crossing%%:*}; settings=$${crossing#*:}; \
	    at=$$(echo $$settings | tr '+' ' ' | sed 's/[^ ]*/--at &/g'); \
	    $(SIGNOFF) sim $(CONFIG) $(CROSSING_BENCHES) -j 2 --corner $$corner $$at \
	        --out $(BUILD)/crossings/$$corner-$$(echo $$settings | tr '+=' '-_') || status=1; \
	done; exit $$status

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup rtl layout
	$(SIGNOFF) run signoff/core.toml -j $(JOBS)
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

check: test signoff

clean:
	rm -rf $(BUILD)
