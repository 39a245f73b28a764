# amaquad: build, main bench and tests. Both main targets set up what they need on a fresh machine:
# the Python packages (pinned) in build/venv, and the sequencer's views in build/seq.
#   make sim    the impulse bench at the typical corner: f0, Q, gain and offset
#   make test   unit tests, then `signoff run` on every configuration in signoff/, then signoff/pending
#   make seq    synthesise the wake-up sequencer (build/seq)
#   make layout draw the capacitor array and the OTA (build/layout/*.gds, the OTA extracted with its
#               fingers merged: build/extracted/merged/ota.spice); make layout-plot renders both
#   make caps   print f0, Q and gain of the capacitor integers in spice/caparray.spice
#   make unit   the measurements' and the sequencer's unit tests
#   make plots  remake every committed PNG (runs the benches that they read first if no run has left their records)
#   make figures  doc/datasheet.md (from doc/datasheet.in.md) with every row's figures from the last whole signoff runs
#   make crossings  block benches and the impulse at the specification's crossings (outside CI)
#   make thd-floor  the tone at two amplitudes and two tolerances at tt (outside CI, R36)
#   make numerics   the impulse at the numerics reference and at CI's numerics, tt ss_cold ff_hot (outside CI, R40)
VENV := build/venv
BASE_PYTHON := $(firstword $(wildcard /usr/bin/python3) python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# signoff runs the benches' figure scripts as `python3 -m meas.NAME`: the venv's python3 comes first.
export PATH := $(abspath $(VENV))/bin:$(PATH)

include mk/seq.mk
include mk/layout.mk

.PHONY: all venv caps sim unit test plots figures clean
all: seq

venv: $(VENV)/.done
$(VENV)/.done: Makefile
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check numpy==2.4.6 pytest==8.3.4 matplotlib==3.10.8
	touch $@

caps: venv
	python3 -m meas.capacitors

sim: seq venv layout
	signoff sim signoff/amaquad.toml impulse --corner tt --samples 0

unit: seq venv
	python3 -m pytest -q tests

test: unit layout
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

# The datasheet's curves (doc/plots.py) read the records of the last whole run
# (build/signoff/amaquad/spec) where it left every record of a plot, else those of make plots' own
# runs, which it makes first where none have left them: the impulse at three corners, the tone,
# the wake-up and the level shifters at tt. signoff sim exits 1 when a row misses (wakeup_vg1_cm
# does at tt), so its status is printed and doc/plots.py judges the runs: a record or a run's
# post.log that is missing stops it.
WHOLE_RUN := build/signoff/amaquad/spec
PLOT_RUNS := build/runs/plots
IMPULSE_RECORDS := impulse/tt/command.log impulse/ss_cold/command.log impulse/ff_hot/command.log
TT_RECORDS := tone/tt/tone.txt wakeup/tt_pd_skew_ns_0/wakeup.txt lvlshift/tt/lvlshift.txt
# The first of the folders $(2) that holds every record of $(1), else nothing.
holding = $(firstword $(foreach d,$(2),$(if $(strip $(foreach r,$(1),$(if $(wildcard $(d)/$(r)),,no))),,$(d))))
IMPULSE_SPEC = $(call holding,$(IMPULSE_RECORDS),$(WHOLE_RUN) $(PLOT_RUNS)-impulse/spec)
TT_SPEC = $(call holding,$(TT_RECORDS),$(WHOLE_RUN) $(PLOT_RUNS)-tt/spec)
figures:
	python3 doc/figures.py

plots: seq venv layout-plot
	$(if $(IMPULSE_SPEC),,signoff sim signoff/amaquad.toml impulse --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out $(PLOT_RUNS)-impulse || echo "plots: signoff sim exited $$?")
	$(if $(TT_SPEC),,signoff sim signoff/amaquad.toml tone wakeup lvlshift --corner tt --samples 0 -j 2 --out $(PLOT_RUNS)-tt || echo "plots: signoff sim exited $$?")
	python3 doc/plots.py --impulse $(or $(IMPULSE_SPEC),$(PLOT_RUNS)-impulse/spec) --tt $(or $(TT_SPEC),$(PLOT_RUNS)-tt/spec)

clean:
	rm -rf build

# The specification's crossings, outside CI (crossings/amaquad.toml adds their corners): each block's
# shortest bench at each crossing, and the impulse at ff, 1.08 V, 85 C (R8). Logs in build/crossings/;
# doc/crossings.md records the results.
CROSS_CORNERS := x_ss_cold_typ x_ff_hot_low x_ss_bcs x_ff_wcs
CROSS_BENCHES := ota_block bias switch clkgen seq stability
.PHONY: crossings
crossings: seq venv layout
	@mkdir -p build/crossings; status=0; \
	for corner in $(CROSS_CORNERS); do for bench in $(CROSS_BENCHES); do \
	    signoff sim crossings/amaquad.toml $$bench --corner $$corner --samples 0 > build/crossings/$$bench.$$corner.log 2>&1 || status=1; \
	    tail -n 3 build/crossings/$$bench.$$corner.log; \
	done; done; \
	signoff sim crossings/amaquad.toml impulse --corner x_ff_hot_low --samples 0 > build/crossings/impulse.x_ff_hot_low.log 2>&1 || status=1; \
	tail -n 12 build/crossings/impulse.x_ff_hot_low.log; exit $$status

# The tone's THD at 400 and 800 mVpp and at reltol 1e-3 and 1e-4, at tt, outside CI (design review
# R36: the row's figure does not move with amplitude). Logs in build/runs/thd_floor/; the README
# records the result.
.PHONY: thd-floor
thd-floor: seq venv layout
	sh scripts/thd_floor.sh

# The numerics reference (design review R40), outside CI: the impulse at tt, ss_cold and ff_hot with a
# 0.25 ns step limit at reltol 1e-4 (numerics/reference.toml) and at CI's numerics (signoff/amaquad.toml),
# each figure's error against the reference (meas/numerics.py). NUMERICS_CANDIDATES: more impulse
# folders of signoff sim runs (spec/impulse under their --out) to judge against today's. Several
# CPU-hours; logs in build/numerics/.
NUMERICS := build/numerics
NUMERICS_CORNERS := tt,ss_cold,ff_hot
NUMERICS_CANDIDATES ?=
.PHONY: numerics
numerics: seq venv layout
	@mkdir -p $(NUMERICS)
	signoff sim numerics/reference.toml impulse_reference --corner $(NUMERICS_CORNERS) --samples 0 -j 3 \
	    --out $(NUMERICS)/reference > $(NUMERICS)/reference.log 2>&1 || echo "numerics: signoff sim exited $$?"
	signoff sim signoff/amaquad.toml impulse --corner $(NUMERICS_CORNERS) --samples 0 -j 3 \
	    --out $(NUMERICS)/ci > $(NUMERICS)/ci.log 2>&1 || echo "numerics: signoff sim exited $$?"
	python3 -m meas.numerics $(NUMERICS)/reference/spec/impulse_reference $(NUMERICS)/ci/spec/impulse $(NUMERICS_CANDIDATES)
