* mppt_ctrl transistor netlist at 1.8 MHz and 1.2 V, tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/rtl/mppt_ctrl.spice

.param supply=1.2 period=555.6n

vsupply vdd 0 {supply}

* inputs through 1 kohm with 2 ns edges
vclock clock_drive 0 pulse(0 {supply} 200n 2n 2n {period/2-2n} {period})
rclock clock_drive clk 1k
vreset reset_drive 0 pwl(0 0 1.4u 0 1.402u {supply})
rreset reset_drive rst_n 1k
vcompare compare_drive 0 pwl(0 0 3u 0 3.002u {supply})
rcompare compare_drive cmp 1k

xctrl clk rst_n cmp 0 0 0 0 sample strobe chop up dn coarse skip_n pgood vdd 0 mppt_ctrl

* estimated wire and input loads
csample sample 0 10f
cstrobe strobe 0 10f
cchop chop 0 10f
cup up 0 10f
cdn dn 0 10f
ccoarse coarse 0 10f
cskip skip_n 0 10f
cpgood pgood 0 10f

.save v(clk) v(rst_n) v(sample) v(strobe) v(chop) v(up) v(dn) v(coarse) v(skip_n) v(pgood) i(vsupply)

.control
set num_threads=1
tran 1n 48u
meas tran supply_current avg i(vsupply) from=10u to=45.5584u
wrdata build/rtl/mppt_ctrl_tran.txt v(clk) v(rst_n) v(sample) v(strobe) v(chop) v(up) v(dn) v(coarse) v(skip_n) v(pgood)
echo "supply_current = $&supply_current"
.endc
.end
