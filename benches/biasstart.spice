* bias start-up from a supply ramp

* supply ramp
vsupply supply 0 pwl(0 0 {ramp_us*1u} {vdd})
rsupply supply vloc 10
xdecap vloc 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* the bias supply current is read through a zero-volt source
vibias vloc vbias 0
xbias vbias 0 vbn vbp vref vbottom bias

* next stages
xsink sinkout vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2
rsink vloc sinkout 100k
xsource sourceout vbp vloc vloc sky130_fd_pr__pfet_01v8_lvt w=2 l=2
rsource sourceout 0 100k
xload vref 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.save vibias#branch v(vref)
.tran 20n {ramp_us*1u + 40u} uic

.control
set num_threads=1
run
let stop = time[length(time) - 1]
let ramp_end = stop - 40e-6
let settled = stop - 1e-6
meas tran ifinal find i(vibias) at=$&settled
meas tran vref_v find v(vref) at=$&settled
let threshold = 0.9 * ifinal
meas tran t90 when i(vibias)=$&threshold cross=last
let start = (t90 - ramp_end) * 1e6
if start < 0
  let start = 0
end
let idd = ifinal * 1e6
echo "start_us = $&start"
echo "vref_v = $&vref_v"
echo "idd_ua = $&idd"
.endc
.end
