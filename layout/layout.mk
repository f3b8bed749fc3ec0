# Drawn core cells

CELLS := cmfb trim_dac
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: layout

layout: $(LAYOUT_GDS)

# One KLayout run a cell, since the kit's PCells are placed one at a time
build/gds/%.gds: layout/%.py layout/core.py layout/common.py circuit/%.spice
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd out=build/gds -rd cells="$*" -r layout/core.py
