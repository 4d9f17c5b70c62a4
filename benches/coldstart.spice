alrtripler cold start from 0 v on the bench cell into 1.5 kohm

* bench cell
xcell cell 0 pv_cell sun={sun}
vpv cell pv 0

* control domain tied to the local supply through the current meter
vctlmeter vloc vctl 0

* straps, the low range below 30% am1
rrangehigh vloc range {sun > 0.3 ? 10k : 1t}
rrangelow range 0 {sun > 0.3 ? 1t : 10k}
rfix fix 0 10k

xdut pv 0 vload vloc vctl range fix vctrl pgood alrtripler
rload vload 0 1.5k
cpgood pgood 0 10f

.save v(pv) v(vload) v(vloc) v(xdut.rst_n)

.control
set num_threads=1
tran 10n 150u uic

* local supply up
meas tran tup when v(vloc)=1.0 rise=1
let vloc_up_us = tup*1e6

* resets after the first release
* rst_n counts as high above half of vloc, once vloc is above 0.7 v
let rst_high = (v(xdut.rst_n) gt 0.5*v(vloc)) * (v(vloc) gt 0.7)
meas tran trelease when rst_high=0.5 rise=1
let n = length(time)
let after = time gt trelease
let vloc_min = vecmin(v(vloc) + 10*(1 - after))
let steps = rst_high[1,n-1] - rst_high[0,n-2]
let rst_falls = mean((steps lt 0)*after[1,n-1])*(n-1)
let release_us = trelease*1e6
meas tran vload_end avg v(vload) from=140u to=150u
meas tran pv_end avg v(pv) from=140u to=150u

echo "vloc_up_us = $&vloc_up_us"
echo "release_us = $&release_us"
echo "vloc_min_v = $&vloc_min"
echo "rst_falls = $&rst_falls"
echo "vload_end_v = $&vload_end"
echo "pv_end_v = $&pv_end"
.endc
.end
