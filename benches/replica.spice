* local supply from 0 v on the bench cell, with the supervisor and bias on vloc

.param sun=0.5 ramp_us=0 stop_us=200 step_ns=10 load_ohm=36k
.csparam stop_us={stop_us} step_ns={step_ns}

* cell and input capacitor
* 6.3 ff/um2 at 0.5 v, from moscap_nfet_01v8_lvt.csv, so 2 nf
* the light ramps in over ramp_us, or steps in where it is 0
xcell pv 0 pv_cell sun={sun} rise={ramp_us*1e-6}
xcin 0 pv 0 0 sky130_fd_pr__nfet_01v8_lvt w=100 l=10 m=320

* local supply
xstartup pv 0 vctl init pa pb startup
xreplica pv 0 vloc vctl vbn vref init pa pb replica
vctlmeter vloc vctl 0

* supervision
xbias vctl 0 vbn vbp vref vbottom bias
xsupervisor vctl 0 vbn vref init rst_n vloc_low supervisor
cinit init 0 5f
crst rst_n 0 5f
clow vloc_low 0 5f

* rest of the control
rload vloc 0 {load_ohm}

.save v(vloc) v(pv) v(vctl) v(init) v(rst_n) v(pa) vctlmeter#branch v(xreplica.ta2) v(xreplica.tb2)

.control
set num_threads=1
let stop = stop_us * 1e-6
let step = step_ns * 1e-9
tran $&step $&stop 0 $&step uic
let settled = stop - 10e-6

* each output is read where it crosses half of the supply
let initdiff = v(init) - 0.5 * v(vctl)
let rstdiff = v(rst_n) - 0.5 * v(vctl)
let clockdiff = v(pa) - 0.5 * v(vctl)

* a search that finds nothing keeps these values, which every row reads as a failure
let tup = -1
let tlive = stop
let tinit = -1
let trst = -1
let tclock1 = 0
let tclock2 = -1e-6

meas tran tup when v(vloc)=1.0 rise=1
meas tran vloc_end avg v(vloc) from=$&settled to=$&stop
meas tran vloc_top max v(vloc)
meas tran stack_a max v(xreplica.ta2)
meas tran stack_b max v(xreplica.tb2)
meas tran pv_end avg v(pv) from=$&settled to=$&stop
* rising edges are searched from vloc = 0.3 v on, because below that the outputs sit near both rails
meas tran tlive when v(vloc)=0.3 rise=1
meas tran tinit when initdiff=0 rise=1 td=$&tlive
meas tran trst when rstdiff=0 rise=1 td=$&tlive
meas tran tclock1 when clockdiff=0 rise=1 from=$&settled
meas tran tclock2 when clockdiff=0 rise=11 from=$&settled
meas tran ictl avg vctlmeter#branch from=$&settled to=$&stop

* rst_n falls after its first release
let rst_high = rstdiff gt 0
let rst_falls = 0
let index = 1
let times = time
let count_from = trst
if trst lt 0
  let count_from = stop
end
let points = length(rst_high)
while index lt points
  if times[index] gt count_from
    if rst_high[index] lt rst_high[index - 1]
      let rst_falls = rst_falls + 1
    end
  end
  let index = index + 1
end

let vloc_up_us = tup * 1e6
let init_us = tinit * 1e6
let rst_us = trst * 1e6
let clock_mhz = 10 / (tclock2 - tclock1) / 1e6
let control_ua = ictl * 1e6
echo "vloc_up_us = $&vloc_up_us"
echo "vloc_final_v = $&vloc_end"
echo "vloc_max_v = $&vloc_top"
echo "pv_v = $&pv_end"
let stack_max = max(stack_a, stack_b)
echo "vstack_max_v = $&stack_max"
echo "clock_mhz = $&clock_mhz"
echo "init_us = $&init_us"
echo "rst_us = $&rst_us"
echo "rst_falls = $&rst_falls"
echo "control_ua = $&control_ua"
.endc

.end
