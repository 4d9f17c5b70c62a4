controller power on its kit transistor cells at the settled supply and clock

* control supply, the controller alone behind its own meter
vsupply supply 0 {vctl}
vctrlmeter supply vdd 0

* inputs through 1 kohm with 2 ns edges
* cmp changes at every other strobe, so the climber reverses on every second step
.param period={1/fclk}
vclk clk_drive 0 pulse(0 {vctl} {period/2} 2n 2n {period/2-2n} {period})
rclk clk_drive clk 1k
vrst rst_drive 0 pwl(0 0 {1.2*period} 0 {1.2*period+2n} {vctl})
rrst rst_drive rst_n 1k
vcmp cmp_drive 0 pulse(0 {vctl} {20*period} 2n 2n {32*period} {64*period})
rcmp cmp_drive cmp 1k
rlow vloc_low 0 10k
rhigh vload_high 0 10k
rfix fix 0 10k
rtop top 0 10k
rbot bot 0 10k

xctrl clk rst_n cmp vloc_low vload_high fix top bot sample strobe chop up dn coarse skip_n pgood vdd 0 mppt_ctrl

* next stages, the analog blocks' input gates and wires
csample sample 0 20f
cstrobe strobe 0 20f
cchop chop 0 20f
cup up 0 20f
cdn dn 0 20f
ccoarse coarse 0 20f
cskip skip_n 0 60f
cpgood pgood 0 20f

.csparam fclk={fclk} vctl={vctl}

.control
set num_threads=1
let period = 1/fclk
let stop = 40*period
tran 5n $&stop uic
let from = 4*period
meas tran ictrl avg i(vctrlmeter) from=$&from to=$&stop
let ctrl_uw = 1e6*vctl*ictrl
echo "ctrl_uw = $&ctrl_uw"
.endc
.end
