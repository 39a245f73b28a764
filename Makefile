# amaquad: build, main bench and tests.
#   make seq    synthesise the wake-up sequencer (build/seq)
#   make caps   print f0, Q and gain of the capacitor integers in spice/caparray.spice
#   make sim    the impulse bench at the typical corner: f0, Q, gain and offset
#   make unit   the measurements' unit tests
#   make test   unit tests, then `signoff run` on every configuration in signoff/, then signoff/pending
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include mk/seq.mk

.PHONY: all caps sim unit test clean
all: seq

caps:
	$(PYTHON) -m meas.capacitors

sim: seq
	signoff sim signoff/amaquad.toml impulse --corner tt --samples 0

unit:
	$(PYTHON) -m pytest -q tests

test: seq unit
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

clean:
	rm -rf build
