* supervisor thresholds on a slow local-supply sweep

* the sweep has to cross every threshold, so its levels do not follow the corner's vdd
vsupply supply 0 pwl(0 0 150u 1.5 250u 0.7 312.5u 1.2 332.5u 1.2 370u 1.5)
rsupply supply vloc 10
xdecap vloc 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

xbias vloc 0 vbn vbp vref vbottom bias
vimeter vloc vsup 0
xsupervisor vsup 0 vbn vref init rst_n vloc_low supervisor

* standard-cell inputs
cinit init 0 5f
crst rst_n 0 5f
clow vloc_low 0 5f

.save v(vloc) v(init) v(rst_n) v(vloc_low) vimeter#branch
.tran 50n 370u uic

.control
set num_threads=1
run

* each output is read where it crosses half of the supply
let initdiff = v(init) - 0.5 * v(vloc)
let rstdiff = v(rst_n) - 0.5 * v(vloc)
let lowdiff = v(vloc_low) - 0.5 * v(vloc)
let supply_ua = i(vimeter) * 1e6

* rising edges are searched from vloc = 0.3 v (30 us) on
* below that the outputs sit within a few tens of mV of both rails, so half the supply is no threshold.
meas tran init_on_v find v(vloc) when initdiff=0 rise=1 td=30u
meas tran rst_rise_v find v(vloc) when rstdiff=0 rise=1 td=30u
meas tran low_fall_v find v(vloc) when lowdiff=0 fall=1 td=30u

* falling supply
meas tran rst_fall_v find v(vloc) when rstdiff=0 fall=1 td=150u
meas tran low_rise_v find v(vloc) when lowdiff=0 rise=1 td=150u

* supervisor current at 1.2 v
meas tran idd_ua avg supply_ua from=320u to=332u

* a failed measure leaves its vector undefined, so this line then voids the run
let figures = init_on_v + rst_rise_v + rst_fall_v + low_fall_v + low_rise_v + idd_ua
.endc
.end
