alrtripler tracking: fixed-frequency sweep of the high range, then the climber released from its low end

* bench cell
xcell cell 0 pv_cell sun={sun}
vpv cell pv 0

* control domain tied to the local supply through the current meter
vctlmeter vloc vctl 0

rrange vloc range 10k

* fix held high through the sweep, released at 240 us
vfixdrive fixdrive 0 pwl(0 1.2 240u 1.2 240.01u 0)
rfix fixdrive fix 10k

* vctrl forced through 10 kohm while fix is high, once vloc is up, from high to low
* frequency
* the last point sits well below the maximum, so that a climber which never moves
* cannot pass
vforce force 0 pwl(0 0 40u 0 40.01u 0.80
+ 65u 0.80 65.01u 0.70 90u 0.70 90.01u 0.62 115u 0.62 115.01u 0.55
+ 140u 0.55 140.01u 0.48 165u 0.48 165.01u 0.41 190u 0.41 190.01u 0.33
+ 215u 0.33 215.01u 0.25 240u 0.25)
sforce force vctrl fixdrive 0 tester_switch
.model tester_switch sw(vt=0.6 vh=0.1 ron=10k roff=1t)

xdut pv 0 vload vloc vctl range fix vctrl pgood alrtripler
rload vload 0 1.5k
cpgood pgood 0 10f

.save v(vload) v(vloc) v(vctrl) v(pv) v(xdut.rst_n)

.control
set num_threads=1
tran 10n 330u uic

* load voltage over the last 10 us of each fixed point
meas tran point1 avg v(vload) from=55u to=65u
meas tran point2 avg v(vload) from=80u to=90u
meas tran point3 avg v(vload) from=105u to=115u
meas tran point4 avg v(vload) from=130u to=140u
meas tran point5 avg v(vload) from=155u to=165u
meas tran point6 avg v(vload) from=180u to=190u
meas tran point7 avg v(vload) from=205u to=215u
meas tran point8 avg v(vload) from=230u to=240u
let points = vector(8)
let points[0] = point1
let points[1] = point2
let points[2] = point3
let points[3] = point4
let points[4] = point5
let points[5] = point6
let points[6] = point7
let points[7] = point8
let best = vecmax(points)

* settled by the climber
meas tran settled avg v(vload) from=310u to=330u
meas tran vctrl_end avg v(vctrl) from=310u to=330u
let ratio_pct = 100*settled/best
let sweep_end_pct = 100*point8/best

* local supply and resets after the first release
* rst_n counts as high above half of vloc, once vloc is above 0.7 v
let rst_high = (v(xdut.rst_n) gt 0.5*v(vloc)) * (v(vloc) gt 0.7)
meas tran trelease when rst_high=0.5 rise=1
let n = length(time)
let after = time gt trelease
let vloc_min = vecmin(v(vloc) + 10*(1 - after))
let steps = rst_high[1,n-1] - rst_high[0,n-2]
let rst_falls = mean((steps lt 0)*after[1,n-1])*(n-1)

echo "ratio_pct = $&ratio_pct"
echo "best_v = $&best"
echo "settled_v = $&settled"
echo "sweep_end_pct = $&sweep_end_pct"
echo "vctrl_end_v = $&vctrl_end"
echo "vloc_min_v = $&vloc_min"
echo "rst_falls = $&rst_falls"
.endc
.end
