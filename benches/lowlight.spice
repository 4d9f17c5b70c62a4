alrtripler from 0 v at 100% am1, the light dimmed to 20% am1 at 300 us, low-light range, climber free

* the levels above the listed blocks
.include ../cells/alrtripler.spice
.include ../cells/power_stage.spice

* whole-ip settings, looser than the block testbenches' for run time; the wrong_decisions
* figure shows that no comparator decision depends on them
.option reltol=2e-3 chgtol=1e-13 vntol=1e-5

* controller logic, co-simulated from its synthesised netlist
.model mppt_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mppt_ctrl.vvp"] delay=100p

* bench cell
* the light falls to 20% of sun once the loop has settled
.param tdim=300u
.csparam tdim={tdim}
xcell cell 0 pv_cell sun={sun} dim=0.2 dim_at={tdim}
vpv cell pv 0

* control domain tied to the local supply through the current meter
vctlmeter vloc vctl 0

* straps
* the low-light range, as a system that expects dim light selects it
rrange range 0 10k
rfix fix 0 10k

xdut pv 0 vload vloc vctl range fix vctrl pgood alrtripler
vloadmeter vload load 0
rload load 0 1.5k
cpgood pgood 0 10f

.save v(pv) i(vpv) v(vload) i(vloadmeter) v(vloc) i(vctlmeter) v(vctrl) @r.xdut.xstage.xcore.xrhi.rbody[i]
+ v(xdut.rst_n) v(xdut.clk) v(xdut.strobe) v(xdut.cmp) v(xdut.chop)
+ v(xdut.xsampler.live) v(xdut.xsampler.held) v(xdut.skip_n)

.control
set num_threads=1
* trtol is twice ngspice's usual 7 for run time. over a whole system run it moves the climber's
* path near the flat maximum, so settling figures differ from those at 7
set xtrtol=14
tran 10n 700u uic
set wr_singlescale
set wr_vecnames
wrdata wholeip.txt v(pv) i(vpv) v(vload) i(vloadmeter) v(vloc) i(vctlmeter) v(vctrl) @r.xdut.xstage.xcore.xrhi.rbody[i]
+ v(xdut.rst_n) v(xdut.clk) v(xdut.strobe) v(xdut.cmp) v(xdut.chop)
+ v(xdut.xsampler.live) v(xdut.xsampler.held) v(xdut.skip_n)
echo "tdim = $&tdim"
.endc
.end
