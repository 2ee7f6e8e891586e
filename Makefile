# ============================================================================
# Makefile   roastrip channel: main run, sign-off and tests
# ============================================================================

PYTHON         ?= python3
SIGNOFF        ?= signoff
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
OPENVAF        ?= openvaf
CONFIGS        := $(filter-out %.limits.toml signoff/crossings.toml,$(wildcard signoff/*.toml))
RUN            := build/signoff/roastrip.sim.channel/spec/channel/tt
PACKAGES       := numpy pytest matplotlib
MODEL_OSDI     := build/models/roastrip.osdi
TRIM_RUNS      ?= build/signoff/roastrip/spec/trim
DRAWN          := csa follower_bank
MAGIC_NETLISTS := $(foreach cell,$(DRAWN),-D $(cell)_extracted=)

.PHONY: all tools model channel plot layout layout-png check signoff test crossings records trim-model plots clean

all: model channel plot

# Python packages that the scripts import
tools:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check $(PACKAGES)

# Verilog-A channel model
model: $(MODEL_OSDI)

$(MODEL_OSDI): models/roastrip.va
	mkdir -p $(dir $@)
	$(OPENVAF) $< -o $@

# whole channel at the typical corner
channel: layout
	$(SIGNOFF) sim signoff/roastrip.toml channel --corner tt

plot: tools
	$(PYTHON) -m roastrip.plot $(RUN)/channel.raw build/channel_tt.png

# drawn front end, csa and follower_bank, and Magic's extraction of it with
# the parallel fingers merged, which every bench simulates
layout:
	$(KLAYOUT_PYTHON) layout/frontend.py build/layout
	$(SIGNOFF) extract signoff/frontend.toml $(MAGIC_NETLISTS) --to build/extracted
	for cell in $(DRAWN); do \
	  $(PYTHON) -m roastrip.fingers build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

layout-png:
	$(KLAYOUT_PYTHON) layout/frontend.py build/layout --png layout

# sign-off on every configuration, then the project's own tests
check: signoff test

signoff: layout
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

test: tools
	$(PYTHON) -m pytest -q tests

# shortest bench of each block at the crossings, failures too, outside CI
crossings:
	-$(SIGNOFF) sim signoff/crossings.toml gain rise tail startup --out build/crossings
	$(PYTHON) -m roastrip.crossings signoff/crossings.toml build/crossings/spec doc/crossings.rst "make crossings"

# long records on the model, with the block runs of each corner, outside CI
records: tools layout model
	$(PYTHON) -m roastrip.records doc/records.rst "make records"

# trim search on model samples of the mismatch run, outside CI; the samples
# table is collected again only where a whole sign-off run exists
trim-model: tools layout model
	if [ -d $(TRIM_RUNS) ]; then \
	  $(PYTHON) -m roastrip.trim_model collect $(TRIM_RUNS) doc/trim_samples.csv "make trim-model"; \
	fi
	$(PYTHON) -m roastrip.trim_model run doc/trim_samples.csv doc/trim_model.rst "make trim-model"

# datasheet plots from the records and from transistor ENC and supply-rejection (psrr) runs, outside CI
plots: tools
	$(PYTHON) -m roastrip.plots doc/plots "make plots"

clean:
	rm -rf build
