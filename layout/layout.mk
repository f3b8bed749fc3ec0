# Drawn core cells

CELLS := ota cmfb trim_dac
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_GDS := $(CELLS:%=build/gds/%.gds)

LAYOUT_MERGED := $(CELLS:%=build/merged/%.spice)

.PHONY: layout

layout: $(LAYOUT_GDS) $(LAYOUT_MERGED)

# One KLayout run a cell, since the kit's PCells are placed one at a time
build/gds/%.gds: layout/%.py layout/core.py layout/common.py circuit/%.spice
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd out=build/gds -rd cells="$*" -r layout/core.py

# Layout pictures for the documents, made by layout/picture.py
.PHONY: pictures
pictures: $(LAYOUT_GDS)
	for cell in $(CELLS); do python3 -m layout.picture build/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; done

# Extract each drawn cell with signoff, then merge its parallel fingers
# Magic writes one transistor a finger, which made every whole-circuit bench
# about 2.9 times slower than the same netlist with its fingers merged.
build/merged/%.spice: build/gds/%.gds layout/merge.py layout/extract.toml
	signoff extract layout/extract.toml $*
	python3 -m layout.merge build/extracted/$*.spice $@
