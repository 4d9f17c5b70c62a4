# alrtripler build, benches and checks

PYTHON ?= python3
CONFIG := signoff/alrtripler.toml
CONTROLLER := build/rtl/mppt_ctrl.spice

.PHONY: all controller system test logic signoff pending tables cell clean

all: controller

controller: $(CONTROLLER)

$(CONTROLLER): rtl/mppt_ctrl.sv scripts/netlist_ctrl.py
	$(PYTHON) scripts/netlist_ctrl.py

# main job: the whole IP from 0 V at 100% AM1, typical corner
system: controller
	signoff sim $(CONFIG) system --corner tt

test: controller
	$(PYTHON) -m pytest -q tests

logic:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/tb_mppt_ctrl rtl/mppt_ctrl.sv tests/cases/tb_mppt_ctrl.sv
	vvp -n build/logic/tb_mppt_ctrl

signoff: controller
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# generated sources, committed with their generators
tables:
	$(PYTHON) scripts/tables.py

cell:
	$(PYTHON) scripts/fit_pv_cell.py

clean:
	rm -rf build
