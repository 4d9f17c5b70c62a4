# alrtripler build, benches and checks

VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/alrtripler.toml
CONTROLLER := build/rtl/mppt_ctrl.spice
COSIM := build/rtl/mppt_ctrl_cosim.spice
STAGE := build/layout/power_stage_core_extracted.spice

.DELETE_ON_ERROR:

.PHONY: all controller system tight steplimit lowlight test layout logic signoff pending tables cell timesteps clean

all: controller

# python packages in a venv of the build, on top of the system's
$(VENV)/ready: scripts/requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet -r scripts/requirements.txt
	touch $@

controller: $(CONTROLLER) $(COSIM)

$(CONTROLLER): rtl/mppt_ctrl.sv scripts/netlist_ctrl.py $(VENV)/ready
	$(PYTHON) scripts/netlist_ctrl.py

# co-simulation view for the whole-IP runs: Icarus image and its spice wrapper
$(COSIM): $(CONTROLLER) scripts/cosim_ctrl.py
	$(PYTHON) scripts/cosim_ctrl.py

# main job: the whole IP from 0 V at 100% AM1, typical corner
system: controller $(STAGE)
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff sim $(CONFIG) system --corner tt

# the system deck of the last make system again, on its kit header and cells, with a header line
# naming the commit; $(1) is the run folder, $(2) the record, $(3) the minutes, $(4) the options
TIGHT_FROM := build/signoff/alrtripler.sim.system/spec/system/tt_sun_1.0
define rerun_system
	test -f $(TIGHT_FROM)/header.spice || { echo "make system first" >&2; exit 1; }
	mkdir -p build/$(1) runs
	SIGNOFF_HEADER=$(abspath $(TIGHT_FROM))/header.spice SIGNOFF_NETLIST=$(abspath $(TIGHT_FROM))/cells.spice \
		SIGNOFF_DIR=$(abspath build/$(1)) SIGNOFF_SUN=1.0 $(PYTHON) scripts/wholeip.py system-run --minutes $(3) \
		$(4) > build/$(1)/figures.txt
	{ echo "# make $(1) on commit $$(git rev-parse --short HEAD), on the cells of the last make system"; \
		cat build/$(1)/figures.txt; } | tee runs/$(2)
endef

# the main job again at reltol 1e-4 with no time limit, recorded beside the ci settings' run
tight: controller $(STAGE)
	$(call rerun_system,tight,system-tt-reltol1e-4.txt,600,--options "reltol=1e-4 chgtol=1e-14 vntol=1e-6")

# the main job again with a 5 ns largest time step, to show that no latch decision follows the step
steplimit: controller $(STAGE)
	$(call rerun_system,steplimit,system-tt-step5n.txt,240,--step-limit 5n)

# the whole IP with the light stepped from 100% to 20% AM1 at each corner, recorded under runs/
lowlight: controller $(STAGE)
	mkdir -p runs
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff sim $(CONFIG) lowlight --corner tt,ss_cold,ff_hot -j 3 \
		--out build/signoff/lowlight > build/lowlight.txt
	{ echo "# make lowlight on commit $$(git rev-parse --short HEAD), with the extracted power stage core"; \
		cat build/lowlight.txt; } | tee runs/lowlight.txt

test: controller
	$(PYTHON) -m pytest -q tests

# power stage's capacitor arrays: gdstk drawing, kit drc, netgen lvs, magic extraction
layout: $(VENV)/ready
	$(PYTHON) scripts/draw_power_stage.py --extract --lvs --drc --png doc/power_stage_layout.png

# the drawn core, checked, which the whole-IP testbenches simulate from its extraction
$(STAGE): cells/power_stage.spice scripts/draw_power_stage.py $(VENV)/ready
	$(PYTHON) scripts/draw_power_stage.py --extract --lvs --drc

logic:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/tb_mppt_ctrl rtl/mppt_ctrl.sv tests/cases/tb_mppt_ctrl.sv
	vvp -n build/logic/tb_mppt_ctrl

signoff: controller $(STAGE)
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff run $(CONFIG)

pending:
	@cat signoff/pending

# coldstart deck at three maximum time steps at each corner, recorded under runs/
timesteps: controller $(STAGE)
	PATH="$(abspath $(VENV))/bin:$$PATH" $(PYTHON) scripts/timesteps.py

# generated sources, committed with their generators
tables: $(VENV)/ready
	$(PYTHON) scripts/tables.py

cell: $(VENV)/ready
	$(PYTHON) scripts/fit_pv_cell.py

clean:
	rm -rf build
