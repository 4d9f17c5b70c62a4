alrtripler tracking: fixed-frequency sweep of the high range, then the climber released from its high end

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

* control domain tied to the local supply through the current meter
vctlmeter vloc vctl 0
rrange vloc range 10k

* sweep timing: eight points of tpoint each from tsweep, then the climber runs for tclimb
.param tsweep=50u tpoint=20u tclimb=420u
.param trelease={tsweep + 8*tpoint} tstop={trelease + tclimb}
.csparam tsweep={tsweep} tpoint={tpoint} trelease={trelease} tstop={tstop}

* the sweep climbs from the bottom of the high range to its top, where the load voltage is well
* below the maximum, so a climber that never moves cannot pass; the climber is released there, at
* the fast end of the range, and the top end detector turns it downward
* tester relay: fix held at the local supply's level by an inverter on vloc, and vctrl forced
* through 10 kohm and a pass transistor, both until trelease
vrelease release 0 pwl(0 0 {trelease} 0 {trelease + 2n} 1.8)
xfixp fix release vloc vloc sky130_fd_pr__pfet_01v8 w=2 l=0.15
xfixn fix release 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
vrelay relay 0 pwl(0 1.8 {trelease} 1.8 {trelease + 2n} 0)
vforce force 0 pwl(0 0.15
+ {tsweep + 1*tpoint} 0.15 {tsweep + 1*tpoint + 10n} 0.336
+ {tsweep + 2*tpoint} 0.336 {tsweep + 2*tpoint + 10n} 0.421
+ {tsweep + 3*tpoint} 0.421 {tsweep + 3*tpoint + 10n} 0.507
+ {tsweep + 4*tpoint} 0.507 {tsweep + 4*tpoint + 10n} 0.593
+ {tsweep + 5*tpoint} 0.593 {tsweep + 5*tpoint + 10n} 0.679
+ {tsweep + 6*tpoint} 0.679 {tsweep + 6*tpoint + 10n} 0.764
+ {tsweep + 7*tpoint} 0.764 {tsweep + 7*tpoint + 10n} 0.85)
rforce force forced 10k
xrelay forced relay vctrl 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15

xdut pv 0 vload vloc vctl range fix vctrl pgood alrtripler
vloadmeter vload load 0
rload load 0 1.5k
cpgood pgood 0 10f

.save v(pv) i(vpv) v(vload) i(vloadmeter) v(vloc) i(vctlmeter) v(vctrl)
+ v(xdut.rst_n) v(xdut.clk) v(xdut.strobe) v(xdut.cmp) v(xdut.chop)
+ v(xdut.xsampler.live) v(xdut.xsampler.held)

.control
set num_threads=1
* trtol is twice ngspice's usual 7 for run time. over a whole system run it moves the climber's
* path near the flat maximum, so settling figures differ from those at 7
set xtrtol=14
tran 10n $&tstop uic
set wr_singlescale
set wr_vecnames
wrdata wholeip.txt v(pv) i(vpv) v(vload) i(vloadmeter) v(vloc) i(vctlmeter) v(vctrl)
+ v(xdut.rst_n) v(xdut.clk) v(xdut.strobe) v(xdut.cmp) v(xdut.chop)
+ v(xdut.xsampler.live) v(xdut.xsampler.held)
echo "tsweep = $&tsweep"
echo "tpoint = $&tpoint"
echo "trelease = $&trelease"
.endc
.end
