# Filsa build and checks

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: all setup demo test pytest signoff thd crossings figures clean

all: logic layout bench/ramp_stimulus.spice

include rtl/logic.mk
include layout/layout.mk
include flow/flow.mk

# Python packages that the measurements import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest klayout cocotb==2.1.0

bench/ramp_stimulus.spice: bench/stimulus.py
	$(PYTHON) bench/stimulus.py $@

# Main job: the whole circuit at typical, calibration then the held ramp, and the model on the same ramp
demo: setup all
	@echo "demo: the whole circuit at tt from zero supply, calibration, then 48 held samples at gains 1, 2 and 4,"
	@echo "demo: and the model on the same ramp; this takes about 7 minutes on one core and prints nothing until it ends"
	signoff sim signoff/filsa.toml agreement --corner tt --out build/demo
	cat build/demo/spec/agreement/tt/command.log

pytest: setup
	$(PYTHON) -m pytest

# Sign-off of every configuration, one bench on each core
SIGNOFF_JOBS ?= $(shell nproc)

signoff: all
	@for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
		echo "signoff: $$config on $(SIGNOFF_JOBS) cores"; \
		signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; \
	done

test: setup all pytest signoff

# Records outside CI, each run's table in build/records; doc/records.md keeps them
# The crossings take slow and fast transistors against the other passives, and
# then the settling at every corner's own passives at both ends of the supply
# and temperature ranges.
RECORDS := build/records
CROSSINGS := ss_cold_bcs ff_hot_low ss_hot_high
CORE_BENCHES := ota_gain cmfb_cm trim_step

THD_CORNERS := tt ss_cold ff_hot $(CROSSINGS)

# Whole-circuit THD and the model's at each corner, then one table of both
thd: setup all
	for corner in $(THD_CORNERS); do \
		signoff sim bench/records/filsa.toml thd model --corner $$corner -j 2 --out $(RECORDS)/thd_$$corner; \
	done
	$(PYTHON) -m measure.records $(foreach corner,$(THD_CORNERS),$(RECORDS)/thd_$(corner))

crossings: setup all
	for corner in $(CROSSINGS); do \
		signoff sim bench/records/filsa.toml switch input_current startup settling stability calibration \
			--corner $$corner --samples 0 -j $(SIGNOFF_JOBS) --out $(RECORDS)/cross_$$corner; \
		signoff sim bench/records/core.toml $(CORE_BENCHES) --corner $$corner -j $(SIGNOFF_JOBS) --out $(RECORDS)/core_$$corner; \
		cat $(RECORDS)/cross_$$corner/spec/table.md $(RECORDS)/core_$$corner/spec/table.md; \
	done
	signoff sim bench/records/filsa.toml settling --corner tt,ss_cold,ff_hot --at vdd=1.14,1.26 --at temp=-40,125 \
		-j $(SIGNOFF_JOBS) --out $(RECORDS)/cross_supply_temperature; \
		status=$$?; cat $(RECORDS)/cross_supply_temperature/spec/values.csv; exit $$status

# Datasheet curves from the sign-off run in build/signoff, named by RUN
figures: setup
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	test -n "$(RUN)" || { echo "figures: name the sign-off run, as in make figures RUN='commit 1234abc'"; exit 1; }
	$(PYTHON) doc/figures.py build/signoff/filsa/spec doc "$(RUN)"

clean: clean-logic
	rm -rf build
