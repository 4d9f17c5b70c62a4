power stage at a fixed 1.8 mhz from the bench cell into 1.5 kohm

.param sun=1.0

* bench cell
xcell cell 0 pv_cell sun={sun}
vpv cell pv 0

* control supply
* the control domain ramps as the local supply does
vsupply supply 0 pwl(0 0 20u {vdd})
rsupply supply vdrv 10
xdecap vdrv 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* phases from the main generator at 1.8 mhz
vcontrol control_drive 0 0.5
rcontrol control_drive vctrl 10k
xcctrl vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* enable once the deep n-wells have charged, as rst_n does in the ip
ven enable_drive 0 pwl(0 0 40u 0 40.002u {vdd})
renable enable_drive en 1k
rskip supply skip_n 10k
xgen vdrv 0 vctrl vdrv en pa pr pb clk phase_gen
cclk clk 0 20f

xdut pv 0 vload vdrv pa pr pb skip_n power_stage
rload vload 0 1.5k

.save v(pv) v(vload) i(vsupply) i(vpv) v(clk)

.tran 5n 100u uic
.meas tran vload_v avg v(vload) from=90u to=100u
.meas tran pv_v avg v(pv) from=90u to=100u
.meas tran ppv avg par('v(pv)*i(vpv)') from=90u to=100u
.meas tran iload avg par('v(vload)/1.5k') from=90u to=100u
.meas tran pdrv avg par('-i(vsupply)*{vdd}') from=90u to=100u
.meas tran tclk trig v(clk) val={vdd/2} td=90u rise=1 targ v(clk) val={vdd/2} td=90u rise=5
.meas tran fclk_mhz param='4e-6/tclk'
.meas tran pload_uw param='vload_v*iload*1e6'
.meas tran drive_uw param='pdrv*1e6'
.meas tran ppv_uw param='ppv*1e6'
.meas tran efficiency_pct param='100*pload_uw/ppv_uw'

.control
set num_threads=1
.endc
.end
