clock span of the main phase generator over vctrl, both ranges

* local supply
vsupply supply 0 {vdd}
rsupply supply vloc 10
xdecap vloc 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* control voltage from the pump's 20 pf node, stepped through 10 kohm
vcontrol control_drive 0 pwl(0 0.2 60u 0.2 60.01u 0.9 80u 0.9)
rcontrol control_drive vctrl 10k
xcctrl vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* enable after the supply settles
ven enable_drive 0 pwl(0 0 1u 0 1.002u {vdd})
renable enable_drive en 1k

* two instances, one a range
xlow vloc 0 vctrl 0 en pa0 pr0 pb0 clk0 phase_gen
xhigh vloc 0 vctrl vloc en pa1 pr1 pb1 clk1 phase_gen

* next stage, the power-stage drivers' input
cpa0 pa0 0 50f
cpr0 pr0 0 50f
cpb0 pb0 0 50f
cclk0 clk0 0 20f
cpa1 pa1 0 50f
cpr1 pr1 0 50f
cpb1 pb1 0 50f
cclk1 clk1 0 20f

.save v(clk0) v(clk1) v(pa1) v(pr1)

.tran 5n 80u uic
.meas tran plow0 trig v(clk0) val={vdd/2} td=30u rise=1 targ v(clk0) val={vdd/2} td=30u rise=2
.meas tran plow1 trig v(clk1) val={vdd/2} td=30u rise=1 targ v(clk1) val={vdd/2} td=30u rise=3
.meas tran phigh0 trig v(clk0) val={vdd/2} td=65u rise=1 targ v(clk0) val={vdd/2} td=65u rise=4
.meas tran phigh1 trig v(clk1) val={vdd/2} td=65u rise=1 targ v(clk1) val={vdd/2} td=65u rise=11
.meas tran low_fmin_khz param='1e-3/plow0'
.meas tran low_fmax_khz param='3e-3/phigh0'
.meas tran high_fmin_mhz param='2e-6/plow1'
.meas tran high_fmax_mhz param='10e-6/phigh1'

* ring order and middle phase
.meas tran phigh1pa trig v(pa1) val={vdd/2} td=65u rise=1 targ v(pa1) val={vdd/2} td=65u rise=11
.meas tran pa_clk_ratio param='phigh1pa/phigh1'
.meas tran wph2 trig v(pr1) val={vdd/2} td=65u rise=1 targ v(pr1) val={vdd/2} td=65u fall=1
.meas tran ph2_ns param='wph2*1e9'

.control
set num_threads=1
.endc
.end
