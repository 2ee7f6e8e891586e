# ============================================================================
# Makefile   roastrip channel: main run, sign-off and tests
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUN     := build/signoff/roastrip.sim.channel/spec/channel/tt

.PHONY: all channel plot check signoff test clean

all: channel plot

# whole channel at the typical corner
channel:
	$(SIGNOFF) sim signoff/roastrip.toml channel --corner tt

plot:
	$(PYTHON) -m roastrip.plot $(RUN)/channel.raw build/channel_tt.png

# sign-off on every configuration, then the project's own tests
check: signoff test

signoff:
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
