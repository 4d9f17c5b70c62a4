alrtripler from 0 v on the bench cell into 1.5 kohm, climber free


* bench cell
xcell cell 0 pv_cell sun={sun}
vpv cell pv 0

* control domain tied to the local supply through the current meter
vctlmeter vloc vctl 0

* straps
rrange vloc range 10k
rfix fix 0 10k

xdut pv 0 vload vloc vctl range fix vctrl pgood alrtripler
rload vload 0 1.5k
cpgood pgood 0 10f

* measuring filter, 1 us, so that the switching ripple does not end the settling window
rfilter vload vfilter 100k
cfilter vfilter 0 10p

.save v(pv) v(vload) v(vloc) v(vfilter) v(vctrl) v(xdut.rst_n) vpv#branch vctlmeter#branch
+ @r.xdut.xstage.xrhi.rbody[i]

.control
set num_threads=1
tran 10n 160u uic

* settled figures over the last 20 us
meas tran vload_v avg v(vload) from=140u to=160u
meas tran pv_v avg v(pv) from=140u to=160u
meas tran vloc_v avg v(vloc) from=140u to=160u
meas tran vctrl_v avg v(vctrl) from=140u to=160u
let pload_w = v(vload)*v(vload)/1.5k
let ppv_w = v(pv)*vpv#branch
let pctl_w = v(vloc)*vctlmeter#branch
* gate drive taken from vload through the vhi resistor
let pdrive_w = abs(v(vload)*@r.xdut.xstage.xrhi.rbody[i])
meas tran pload avg pload_w from=140u to=160u
meas tran ppv avg ppv_w from=140u to=160u
meas tran pctl avg pctl_w from=140u to=160u
meas tran pdrive avg pdrive_w from=140u to=160u
let pv_uw = ppv*1e6
let efficiency_pct = 100*pload/ppv
let control_uw = (pctl+pdrive)*1e6
let drive_from_vload_uw = pdrive*1e6

* reset release, then settling into a 1% band of the settled load voltage
* rst_n counts as high above half of vloc, once vloc is above 0.7 v
let rst_high = (v(xdut.rst_n) gt 0.5*v(vloc)) * (v(vloc) gt 0.7)
meas tran trelease when rst_high=0.5 rise=1
let band_error = abs(v(vfilter) - vload_v) - 0.01*vload_v
meas tran tsettled when band_error=0 cross=last
let settle_us = 1e6*(tsettled - trelease)
let release_us = 1e6*trelease

* local supply and resets after the first release
let n = length(time)
let after = time gt trelease
let vloc_min = vecmin(v(vloc) + 10*(1 - after))
let steps = rst_high[1,n-1] - rst_high[0,n-2]
let rst_falls = mean((steps lt 0)*after[1,n-1])*(n-1)

echo "vload_v = $&vload_v"
echo "settle_us = $&settle_us"
echo "efficiency_pct = $&efficiency_pct"
echo "control_uw = $&control_uw"
echo "pv_uw = $&pv_uw"
echo "pv_v = $&pv_v"
echo "vloc_v = $&vloc_v"
echo "vctrl_v = $&vctrl_v"
echo "release_us = $&release_us"
echo "vloc_min_v = $&vloc_min"
echo "rst_falls = $&rst_falls"
echo "drive_from_vload_uw = $&drive_from_vload_uw"
.endc
.end
