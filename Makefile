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
	signoff sim signoff/filsa.toml agreement --corner tt --out build/demo
	cat build/demo/spec/agreement/tt/command.log

pytest: setup
	$(PYTHON) -m pytest

# Sign-off of every configuration
# At most four runs share the machine, because eight whole-circuit runs on
# eight cores slowed each other by a quarter or more.
SIGNOFF_JOBS ?= $(shell cores=$$(nproc); echo $$(( cores < 4 ? cores : 4 )))

signoff: all
	@for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
		echo "signoff: $$config on $(SIGNOFF_JOBS) cores"; \
		signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; \
	done

test: setup all pytest signoff

# Records outside CI, each run's table in build/records; doc/records.md keeps them
RECORDS := build/records
CROSSINGS := ss_cold_bcs ff_hot_low ss_hot_high
CORE_BENCHES := ota_gain cmfb_cm trim_step

thd: setup all
	for corner in tt ss_cold; do \
		signoff sim bench/records/filsa.toml thd --corner $$corner --out $(RECORDS)/thd_$$corner; \
		cat $(RECORDS)/thd_$$corner/spec/table.md; \
	done

crossings: setup all
	for corner in $(CROSSINGS); do \
		signoff sim bench/records/filsa.toml switch startup settling stability calibration \
			--corner $$corner --samples 0 -j 2 --out $(RECORDS)/cross_$$corner; \
		signoff sim bench/records/core.toml $(CORE_BENCHES) --corner $$corner -j 2 --out $(RECORDS)/core_$$corner; \
		cat $(RECORDS)/cross_$$corner/spec/table.md $(RECORDS)/core_$$corner/spec/table.md; \
	done

# Datasheet curves from the sign-off run in build/signoff, named by RUN
figures: setup
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	test -n "$(RUN)" || { echo "figures: name the sign-off run, as in make figures RUN='commit 1234abc'"; exit 1; }
	$(PYTHON) doc/figures.py build/signoff/filsa/spec doc "$(RUN)"

clean: clean-logic
	rm -rf build
