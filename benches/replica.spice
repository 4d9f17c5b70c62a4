* replica and start-up ring from 0 v on the bench cell at 50% am1

.param sun=0.5

* cell and input capacitor
* 6.3 ff/um2 at 0.5 v, from moscap_nfet_01v8_lvt.csv, so 2 nf
xcell pv 0 pv_cell sun={sun}
xcin 0 pv 0 0 sky130_fd_pr__nfet_01v8_lvt w=100 l=10 m=320

* start-up ring and replica
xst pv 0 vloc init rpa rpr rpb spa spr spb startup
vout vlocr vloc 0
xrep pv 0 vlocr spa spr spb replica

* replica phase generator
vsup vdd 0 {vdd}
rref1 vdd vref 14k
rref2 vref 0 10k
cref vref 0 1p
xrpg vloc 0 vref vloc init rpa rpr rpb rclk phase_gen
crclk rclk 0 5f

* init stand-in
* a behavioural threshold stands in for the supervisor on this block bench only:
* init rises at vloc = 0.6 v and falls at 0.55 v
binit initx 0 v = v(vloc) * (0.5 + 0.5 * tanh((v(vloc) - 0.6 + 0.05 * (0.5 + 0.5 * tanh((v(init) - 0.5 * v(vloc)) / 0.02))) / 0.005))
rinit initx init 10k
cinit init 0 20f

* control load
rload vloc 0 36k

.save v(vloc) v(pv) v(init) i(vout) v(xst.ra) v(xst.stop)

.control
set num_threads=1
tran 20n 200u uic
meas tran tup when v(vloc)=1.0 rise=1
meas tran vloc_end avg v(vloc) from=190u to=200u
meas tran pv_end avg v(pv) from=190u to=200u
meas tran vloc_top max v(vloc)
meas tran iout avg i(vout) from=180u to=200u
meas tran ring_swing pp v(xst.ra) from=180u to=200u
meas tran tinit when v(init)=0.3 rise=1
meas tran thand when v(xst.stop)=0.5 rise=1
meas tran stop_end find v(xst.stop) at=200u
let vloc_up_us = tup * 1e6
let ring_stopped = (ring_swing lt 0.05) * (stop_end gt 0.5)
let replica_out_ua = iout * 1e6
let init_us = tinit * 1e6
let handover_us = thand * 1e6
echo "init_us = $&init_us"
echo "handover_us = $&handover_us"
echo "vloc_up_us = $&vloc_up_us"
echo "vloc_final_v = $&vloc_end"
echo "pv_v = $&pv_end"
echo "vloc_max_v = $&vloc_top"
echo "ring_stopped = $&ring_stopped"
echo "replica_out_ua = $&replica_out_ua"
.endc

.end
