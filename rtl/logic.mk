# Calibration logic for d_cosim

LOGIC_SOURCES := rtl/calibration.sv rtl/calibration_cosim.sv
LOGIC_WORK := build/logic
LOGIC_LIBRARY := build/calibration_cosim.so

.PHONY: logic clean-logic

logic: $(LOGIC_LIBRARY)

# vlnggen takes its output name from the first source that ends in .v, so the
# wrapper is linked in under that name and -sv keeps it SystemVerilog. The
# folder is emptied first because vlnggen stops beside a stale inputs.h. The
# library is renamed into place so that a running ngspice keeps its copy.
$(LOGIC_LIBRARY): $(LOGIC_SOURCES) rtl/logic.mk
	@echo "logic: verilating $(LOGIC_SOURCES)"
	rm -rf $(LOGIC_WORK)
	mkdir -p $(LOGIC_WORK)
	ln -s $(abspath rtl/calibration_cosim.sv) $(LOGIC_WORK)/calibration_cosim.v
	cd $(LOGIC_WORK) && ngspice vlnggen -- -sv -Wall --top-module calibration_cosim \
		calibration_cosim.v $(abspath rtl/calibration.sv)
	cp $(LOGIC_WORK)/calibration_cosim.so $@.new
	mv $@.new $@
	@echo "logic: built $@"

clean-logic:
	rm -rf $(LOGIC_WORK) $(LOGIC_LIBRARY)
