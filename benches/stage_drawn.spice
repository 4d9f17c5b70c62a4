power stage on its drawn core at a fixed clock from the bench cell into 1.5 kohm

* the level above the drawn core, and the blocks around it
.include ../cells/power_stage.spice
.include ../cells/phase_gen.spice
.include ../cells/bias.spice
.include pv_cell.spice

* bench cell
xcell cell 0 pv_cell sun={sun}
vpv cell pv 0

* control supply, ramping as the local supply does
vsupply supply 0 pwl(0 0 20u {vdd})
rsupply supply vdrv 10
xdecap vdrv 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xbias vdrv 0 vbn vbp vref vbottom bias

* phases from the main generator, vctrl held through 10 kohm at the preset level
.param vctrl=0.55
vcontrol control_drive 0 {vctrl}
rcontrol control_drive vctrl 10k
xcctrl vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* enabled after 40 us, as rst_n does in the ip
ven enable_drive 0 pwl(0 0 40u 0 40.002u {vdd})
renable enable_drive en 1k
rskip supply skip_n 10k
xgen vdrv 0 vctrl vdrv en pa pr pb clk phase_gen
cclk clk 0 20f

xdut pv 0 vload vdrv pa pr pb skip_n vbn vref vload_high power_stage
vloadmeter vload load 0
rload load 0 1.5k
chigh vload_high 0 20f

.save v(pv) v(vload) i(vsupply) i(vpv) i(vloadmeter) v(clk)

.tran 5n 100u uic
.meas tran vload_v avg v(vload) from=80u to=100u
.meas tran pv_v avg v(pv) from=80u to=100u
.meas tran ppv avg par('v(pv)*i(vpv)') from=80u to=100u
.meas tran ipv avg i(vpv) from=80u to=100u
.meas tran iload avg i(vloadmeter) from=80u to=100u
.meas tran pload avg par('v(vload)*i(vloadmeter)') from=80u to=100u
.meas tran pdrv avg par('-i(vsupply)*{vdd}') from=80u to=100u
.meas tran tclk trig v(clk) val={vdd/2} td=80u rise=1 targ v(clk) val={vdd/2} td=80u rise=11
.meas tran fclk_mhz param='10e-6/tclk'
.meas tran drive_uw param='pdrv*1e6'
.meas tran ppv_uw param='ppv*1e6'
.meas tran efficiency_pct param='100*pload/ppv'
.meas tran efficiency_bound_pct param='100*vload_v/(3*pv_v)'
.meas tran current_ratio param='ipv/iload'

.control
set num_threads=1
.endc
.end
