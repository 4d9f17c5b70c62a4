alrtripler at 100% am1 into 1 mohm, the highest load and local supply voltages

* the levels above the listed blocks
.include ../cells/alrtripler.spice
.include ../cells/power_stage.spice

* whole-ip settings, looser than the block testbenches' for run time; the wrong_decisions
* figure shows that no comparator decision depends on them
.option reltol=2e-3 chgtol=1e-13 vntol=1e-5

* controller logic, co-simulated from its synthesised netlist
.model mppt_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mppt_ctrl.vvp"] delay=100p

* bench cell
xcell cell 0 pv_cell sun={sun}
vpv cell pv 0

vctlmeter vloc vctl 0
rrange vloc range 10k
rfix fix 0 10k

xdut pv 0 vload vloc vctl range fix vctrl pgood alrtripler
rload vload 0 1meg
cpgood pgood 0 10f

.save v(vload) v(vloc) v(pv)

.control
set num_threads=1
* trtol is twice ngspice's usual 7 for run time. over a whole system run it moves the climber's
* path near the flat maximum, so settling figures differ from those at 7
set xtrtol=14
tran 10n 250u uic
meas tran vload_max_v max v(vload)
meas tran vloc_max_v max v(vloc)
meas tran vload_end_v avg v(vload) from=200u to=250u
meas tran pv_end_v avg v(pv) from=200u to=250u
.endc
.end
