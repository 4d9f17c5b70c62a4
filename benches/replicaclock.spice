* replica clock and control current with the local supply held at vdd

* cell and input capacitor
xcell pv 0 pv_cell sun=0.5
xcin 0 pv 0 0 sky130_fd_pr__nfet_01v8_lvt w=100 l=10 m=320

* local supply held by the bench
vsupply supply 0 {vdd}
rsupply supply vloc 10
vctlmeter vloc vctl 0

* start-up ring and replica, with init asserted through a gate-sized source impedance
rinit vctl init 10k
xstartup pv 0 vctl init pa pb startup
xreplica pv 0 vloc vctl vbn vref init pa pb replica

* clamp reference, with its own meter so that the figure is the local supply's alone
vbiasmeter vloc vbias 0
xbias vbias 0 vbn vbp vref vbottom bias

.save v(pa) v(pb) v(vctl) vctlmeter#branch v(pv)
.tran 5n 20u uic

.control
set num_threads=1
run
let ictl_ua = i(vctlmeter) * 1e6
let adiff = v(pa) - 0.5 * v(vctl)
let bdiff = v(pb) - 0.5 * v(vctl)
meas tran t1 when adiff=0 rise=10
meas tran t2 when adiff=0 rise=20

* non-overlap, from each phase's fall to the next rise of the other
meas tran fall_a when adiff=0 fall=15
meas tran rise_b when bdiff=0 rise=1 td=$&fall_a
meas tran fall_b when bdiff=0 fall=1 td=$&rise_b
meas tran rise_a when adiff=0 rise=1 td=$&fall_b
meas tran vctl_ua avg ictl_ua from=10u to=20u
let clock_mhz = 10 / (t2 - t1) / 1e6
let gap_ab_ns = (rise_b - fall_a) * 1e9
let gap_ba_ns = (rise_a - fall_b) * 1e9
echo "clock_mhz = $&clock_mhz"
echo "gap_ab_ns = $&gap_ab_ns"
echo "gap_ba_ns = $&gap_ba_ns"
echo "vctl_ua = $&vctl_ua"
.endc
.end
