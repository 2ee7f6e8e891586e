# ============================================================================
# Makefile   roastrip channel: main run, sign-off and tests
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUN     := build/signoff/roastrip.sim.channel/spec/channel/tt

.PHONY: all channel plot layout layout-png check signoff test clean

all: channel plot

# whole channel at the typical corner
channel:
	$(SIGNOFF) sim signoff/roastrip.toml channel --corner tt

plot:
	$(PYTHON) -m roastrip.plot $(RUN)/channel.raw build/channel_tt.png

# drawn front end, csa and follower_bank
layout:
	$(KLAYOUT_PYTHON) layout/frontend.py build/layout

layout-png:
	$(KLAYOUT_PYTHON) layout/frontend.py build/layout --png layout

# sign-off on every configuration, then the project's own tests
check: signoff test

signoff: layout
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
