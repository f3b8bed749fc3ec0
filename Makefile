# Filsa build and checks

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: all setup demo test pytest signoff clean

all: logic layout bench/ramp_stimulus.spice

include rtl/logic.mk
include layout/layout.mk

# Python packages that the measurements import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest

bench/ramp_stimulus.spice: bench/stimulus.py
	$(PYTHON) bench/stimulus.py $@

# Main job: the whole circuit at typical, calibration then the held ramp
demo: setup all
	signoff sim signoff/filsa.toml agreement --corner tt --out build/demo
	cat build/demo/spec/agreement/tt/post.log

pytest: setup
	$(PYTHON) -m pytest

# Sign-off of every configuration
signoff: all
	@for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
		echo "signoff: $$config"; \
		signoff run $$config || exit 1; \
	done

test: setup all pytest signoff

clean: clean-logic
	rm -rf build
